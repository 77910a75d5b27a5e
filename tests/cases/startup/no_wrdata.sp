* a deck that writes no model.dat (for the startup reader's tests)
.control
run
.endc
.end
