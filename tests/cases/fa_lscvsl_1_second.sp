* fa_lscvsl_1 second simulation, written for the tests: rise delays and transitions of A to S_N by .meas
* Python format fields: models, netlist, vdd, swing, end_delay, load_delay, end_slew, load_slew (ns, pF)
.lib {models} mos_tt
.include {netlist}
.temp 25
.option method=trap reltol=1e-4

* DELAY: A rises over the slowest ramp, load_delay on every output, in side states B = 1, C = 0 (copy 1) and
* B = 0, C = 1 (copy 2), as the characteriser loads them
VDD1 vdd1 0 {vdd}
VA1 a1 0 PWL(0 0 1n 0 {end_delay}n {vdd})
VAN1 an1 0 PWL(0 {vdd} 1n {vdd} {end_delay}n 0)
X1 a1 an1 vdd1 0 0 vdd1 s1 sn1 co1 con1 vdd1 0 fa_lscvsl_1
C1s s1 0 {load_delay}p
C1sn sn1 0 {load_delay}p
C1co co1 0 {load_delay}p
C1con con1 0 {load_delay}p
VDD2 vdd2 0 {vdd}
X2 a1 an1 0 vdd2 vdd2 0 s2 sn2 co2 con2 vdd2 0 fa_lscvsl_1
C2s s2 0 {load_delay}p
C2sn sn2 0 {load_delay}p
C2co co2 0 {load_delay}p
C2con con2 0 {load_delay}p

* TRANSITION: A rises over the fastest ramp, load_slew on every output, the same two side states
VDD3 vdd3 0 {vdd}
VA3 a3 0 PWL(0 0 1n 0 {end_slew}n {vdd})
VAN3 an3 0 PWL(0 {vdd} 1n {vdd} {end_slew}n 0)
X3 a3 an3 vdd3 0 0 vdd3 s3 sn3 co3 con3 vdd3 0 fa_lscvsl_1
C3s s3 0 {load_slew}p
C3sn sn3 0 {load_slew}p
C3co co3 0 {load_slew}p
C3con con3 0 {load_slew}p
VDD4 vdd4 0 {vdd}
X4 a3 an3 0 vdd4 vdd4 0 s4 sn4 co4 con4 vdd4 0 fa_lscvsl_1
C4s s4 0 {load_slew}p
C4sn sn4 0 {load_slew}p
C4co co4 0 {load_slew}p
C4con con4 0 {load_slew}p

.control
tran 2p 12n 0 2p
meas tran rise_delay_1 trig v(a1) val='{vdd}/2' rise=1 targ v(sn1) val='{swing}/2' rise=1
meas tran rise_delay_2 trig v(a1) val='{vdd}/2' rise=1 targ v(sn2) val='{swing}/2' rise=1
meas tran slew_delay_3 trig v(a3) val='{vdd}/2' rise=1 targ v(sn3) val='{swing}/2' rise=1
meas tran slew_delay_4 trig v(a3) val='{vdd}/2' rise=1 targ v(sn4) val='{swing}/2' rise=1
meas tran rise_transition_3 trig v(sn3) val='0.2*{swing}' rise=1 targ v(sn3) val='0.8*{swing}' rise=1
meas tran rise_transition_4 trig v(sn4) val='0.2*{swing}' rise=1 targ v(sn4) val='0.8*{swing}' rise=1
echo "rise_delay_1 = $&rise_delay_1"
echo "rise_delay_2 = $&rise_delay_2"
echo "slew_delay_3 = $&slew_delay_3"
echo "slew_delay_4 = $&slew_delay_4"
echo "rise_transition_3 = $&rise_transition_3"
echo "rise_transition_4 = $&rise_transition_4"
quit
.endc
.end
