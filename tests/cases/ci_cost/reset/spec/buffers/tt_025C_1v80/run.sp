buffers, made-up: a reset between two analyses starts the statistics afresh
.include cells.spice
.control
tran 25p 130.5n 0 25p
alterparam band=2
reset
tran 25p 210n 160n 25p
rusage all
.endc
.end
