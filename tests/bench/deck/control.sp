.control
@RUNS@
quit
.endc
.end
