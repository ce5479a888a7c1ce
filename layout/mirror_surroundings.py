"""Checks that every finger of a mirror sees the same diffusion on both sides in Magic's extraction.

Magic writes no sa/sb, so the stress offset of a finger drawn as an island beside long diffusions
never reaches a simulation. Its drain and source areas still show it: a finger with a stripe of its
own gets twice the area of one that shares its stripes.
"""

import argparse
import sys


def fingers(lines, gates):
    """(name, ad, as) of every MOSFET finger whose gate is one of gates."""
    found = []
    for line in lines:
        fields = line.split()
        if line.startswith('+'):
            raise ValueError(f'continuation lines are not handled: {line}')
        if len(fields) < 6 or fields[0][0] not in 'xX' or 'fet_' not in fields[5]:
            continue
        if fields[2] not in gates:
            continue
        sizes = dict(word.split('=', 1) for word in fields[6:] if '=' in word)
        try:
            found.append((fields[0], float(sizes['ad']), float(sizes['as'])))
        except (KeyError, ValueError):
            raise ValueError(f'no drain or source area: {line}') from None
    return found


def unequal(found, tolerance=0.01):
    """Fingers whose drain or source area differs from the smallest of the mirror's."""
    if not found:
        raise ValueError('no finger on these gates')
    least = min(min(area_d, area_s) for _, area_d, area_s in found)
    return [name for name, area_d, area_s in found
            if max(area_d, area_s) > least * (1 + tolerance)]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument('netlist')
    parser.add_argument('--mirror', action='append', required=True,
                        help='gate nets of one mirror, comma-separated')
    args = parser.parse_args(argv)
    with open(args.netlist) as handle:
        lines = handle.read().splitlines()
    status = 0
    for mirror in args.mirror:
        gates = set(mirror.split(','))
        try:
            found = fingers(lines, gates)
            odd = unequal(found)
        except ValueError as error:
            print(f'{args.netlist}: mirror {mirror}: {error}')
            status = 1
            continue
        print(f'{args.netlist}: mirror {mirror}: {len(found)} fingers, {len(odd)} with other surroundings')
        if odd:
            print('  ' + ' '.join(odd))
            status = 1
    return status


if __name__ == '__main__':
    sys.exit(main())
