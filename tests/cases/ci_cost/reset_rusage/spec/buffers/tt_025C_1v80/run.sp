buffers, made-up: each reset comes right after a rusage, so the pieces add up
.include cells.spice
.control
tran 25p 130.5n 0 25p
alterparam band=2
rusage time
reset
tran 25p 200.5n 0 25p
rusage time
reset
tran 25p 210n 160n 25p
rusage all
.endc
.end
