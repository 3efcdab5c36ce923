RC energy case: 10 fF charged and discharged through 10 kOhm from 1.8 V
* ------------------------------------------------------------------
*  rc_energy.cir : supply energy of an RC step, rise and fall
* ------------------------------------------------------------------
Vstep in 0 pwl(0 0 1n 0 1.001n 1.8 3n 1.8 3.001n 0)
R1    in out 10k
C1    out 0 10f
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 5n 0 1p
wrdata rc.txt v(in) v(out) i(vstep)
echo SESSION DONE
.endc
.end
