buffers, made-up: two analyses in one circuit, so the statistics add up
.include cells.spice
.param vdd=1.8
.control
tran 25p 130.5n 0 25p
let b = 15
while b > -1
  if b eq 15
    alterparam band=15
  end
  let b = b - 1
end
tran 25p 300.5n 0 25p
rusage all
.endc
.end
