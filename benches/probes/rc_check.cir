RC energy check, 10 fF through 10 kOhm from a 1.8 V step
* ------------------------------------------------------------------
*  rc_check.cir : energy integration checked against C V^2
* ------------------------------------------------------------------

Vstep in 0 pwl(0 0 10p 0 11p 1.8)
R1    in out 10k
C1    out 0 10f

* an input pin: a 50 ps ramp straight onto 10 fF, as walk56.py drives its inputs
Vramp pin 0 pwl(0 0 10p 0 60p 1.8)
Cpin  pin 0 10f

.tran 0.1p 2.01n 0 0.5p
.meas tran e_source integ par('-v(in)*i(Vstep)') from=0 to=2.01n
.meas tran v_end    find v(out) at=2.01n
.meas tran e_stored param='0.5*10f*v_end*v_end'
.meas tran q_pin    integ i(Vramp) from=0 to=2.01n
.meas tran e_pin    integ par('-v(pin)*i(Vramp)') from=0 to=2.01n
.end
