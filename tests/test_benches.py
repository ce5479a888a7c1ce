import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches").glob("**/*.sp"))

# A bench runs in its own ngspice and starts nothing else, so a deck may not hand a command to
# the shell: such a process would outlive the run, share files between runs and take a core
# that signoff does not count.
SHELL = re.compile(r"^\s*(shell|system|exec)\b", re.IGNORECASE)


def control_lines(text):
    """The lines between .control and .endc, with their line numbers."""
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            yield number, line


def shell_lines(text):
    return [number for number, line in control_lines(text) if SHELL.match(line)]


def test_the_decks_are_found():
    assert len(DECKS) > 10


def test_no_deck_starts_a_process():
    offenders = {deck.relative_to(ROOT).as_posix(): shell_lines(deck.read_text()) for deck in DECKS}
    assert {deck: lines for deck, lines in offenders.items() if lines} == {}


def test_a_deck_that_starts_a_process_is_caught():
    assert shell_lines((ROOT / "tests/cases/forking_deck.sp").read_text()) == [8]


def test_a_shell_word_outside_the_control_section_is_left_alone():
    assert shell_lines("* shell\n.control\nprint v(a)\n.endc\nshell text\n") == []
