forking deck: a bench that starts a process of its own beside its ngspice
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
print v(a)
shell python3 ../../benches/helper.py --start
.endc
.end
