fa_1 internal energy of one change, A rising with B = 1, CIN = 0, 40 fF loads
* ------------------------------------------------------------------
*  fa1_case2.cir : one fa_1 change split into arc tables
* ------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25

.param supply = 1.8
.param load   = 40f
.param start  = 1n
.param window = 4n

* cell under test
Vvpwr  vpwr  0 {supply}
Va     a     0 pwl(0 0 {start} 0 {start + 50p} {supply})
Vb     b     0 {supply}
Vcin   cin   0 0
Xdut   a b cin 0 0 vpwr vpwr cout sum sky130_fd_sc_hd__fa_1
Ccout  cout  0 {load}
Csum   sum   0 {load}
Bpower power 0 v=-v(vpwr)*i(vvpwr)

* Static copy held in the final state (A = B = 1, CIN = 0), so its supply
* current from time zero is the end state's leakage.
Vvpwr_end vpwr_end 0 {supply}
Vhigh     high     0 {supply}
Xend      high high 0 0 0 vpwr_end vpwr_end cout_end sum_end sky130_fd_sc_hd__fa_1
Ccout_end cout_end 0 {load}
Csum_end  sum_end  0 {load}

.tran 1p 9n 0 2p

* supply energy over the change
.meas tran e_supply_2n integ v(power) from={start} to={start + 2n}
.meas tran e_supply    integ v(power) from={start} to={start + window}
.meas tran e_supply_8n integ v(power) from={start} to={start + 8n}

* leakage of the two states
.meas tran p_leak_start avg v(power) from=0.2n to={start}
.meas tran i_leak_end   avg i(vvpwr_end) from=0.2n to={start + window}
.meas tran e_leak param='(p_leak_start - i_leak_end * supply) / 2 * window'

* settled end state
.meas tran v_cout find v(cout) at={start + window}
.meas tran v_sum  find v(sum)  at={start + window}
.meas tran delay_cout trig v(a) val={supply / 2} rise=1 targ v(cout) val={supply / 2} rise=1
.meas tran delay_sum  trig v(a) val={supply / 2} rise=1 targ v(sum)  val={supply / 2} fall=1

* arc tables as table 7 stores them
.meas tran e_load      param='load * supply * supply'
.meas tran e_internal  param='e_supply - e_load - e_leak'
.meas tran table_cout  param='e_supply - e_load - e_leak'
.meas tran table_sum   param='e_supply - e_leak'
.meas tran e_switching param='2 * 0.5 * load * supply * supply'
.meas tran e_tool      param='table_cout + table_sum + e_switching'
.meas tran e_event     param='e_supply - e_leak'
.meas tran overcount   param='e_tool - e_event'
.meas tran overshare   param='overcount / e_event'

* every rising load subtracted, internal energy shared by the two arcs
.meas tran fixed_cout  param='(e_supply - e_load - e_leak) / 2'
.meas tran fixed_sum   param='(e_supply - e_load - e_leak) / 2'
.meas tran fixed_tool  param='fixed_cout + fixed_sum + e_switching'
.meas tran fixed_error param='fixed_tool - e_event'
.end
