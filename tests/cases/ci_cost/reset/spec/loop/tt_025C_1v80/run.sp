loop, made-up: reset before the one analysis
.control
reset
run
rusage all
.endc
.end
