* inv_1 second simulation, written for the tests: one fall delay and one rise transition by .meas
* Python format fields: models, netlist, vdd, end_delay, load_delay, end_slew, load_slew (ns, pF)
.lib {models} mos_tt
.include {netlist}
.temp 25
.option method=trap reltol=1e-4

* DELAY: A rises over the ramp, Y falls into load_delay
VDD1 vdd1 0 {vdd}
VA1 a1 0 PWL(0 0 1n 0 {end_delay}n {vdd})
X1 a1 y1 vdd1 0 inv_1
C1 y1 0 {load_delay}p

* TRANSITION: A falls over ramp_slew, Y rises into load_slew
VDD2 vdd2 0 {vdd}
VA2 a2 0 PWL(0 {vdd} 1n {vdd} {end_slew}n 0)
X2 a2 y2 vdd2 0 inv_1
C2 y2 0 {load_slew}p

.control
tran 0.5p 16n 0 0.5p
meas tran fall_delay trig v(a1) val='{vdd}/2' rise=1 targ v(y1) val='{vdd}/2' fall=1
meas tran rise_transition trig v(y2) val='0.2*{vdd}' rise=1 targ v(y2) val='0.8*{vdd}' rise=1
echo "fall_delay = $&fall_delay"
echo "rise_transition = $&rise_transition"
quit
.endc
.end
