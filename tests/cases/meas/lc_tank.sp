* Ideal LC tank at 4.0 GHz ringing from an initial charge, for the trapezoidal warping test

.param fres=4.0e9 lind=1n
.param cres={1/(4*3.14159265358979*3.14159265358979*fres*fres*lind)}

l1 tank 0 {lind}
c1 tank 0 {cres}
.ic v(tank)=0.5

* Pure trapezoidal integration (xmu 0.5 is the default, set here so it is not overlooked)
.option method=trap xmu=0.5

.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@ uic
wrdata @OUTPUT@ v(tank)
.endc

.end
