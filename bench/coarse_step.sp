GAMLO coarse bank alone: differential capacitance per LSB and branch Q at 2.44 GHz
* Three copies of the block at codes 0 (every switch on, the largest C and the
* lowest Q), 1 (the LSB set) and 15 (every switch off), each driven
* differentially by .ac at a tank common mode of VDD/2. C = Im(Y)/w, Q = Im/Re.

Vsup VDD 0 {vdd}
Vcm cm 0 {vdd/2}

* code 0: CC3..CC0 = 0000
Vp0 TP0 cm dc 0 ac 0.5
Vn0 TN0 cm dc 0 ac 0.5 180
X0 TP0 TN0 0 0 0 0 VDD 0 gamlo_coarse
* code 1: CC0 = 1
Vp1 TP1 cm dc 0 ac 0.5
Vn1 TN1 cm dc 0 ac 0.5 180
X1 TP1 TN1 VDD 0 0 0 VDD 0 gamlo_coarse
* code 15: CC3..CC0 = 1111
Vp15 TP15 cm dc 0 ac 0.5
Vn15 TN15 cm dc 0 ac 0.5 180
X15 TP15 TN15 VDD VDD VDD VDD VDD 0 gamlo_coarse

.control
set num_threads=1
op
ac lin 1 2.44G 2.44G
* current into TP from its source is -i(Vp); differential drive is 1 V
let w = 2*pi*2.44e9
let y0 = -i(Vp0)
let y1 = -i(Vp1)
let y15 = -i(Vp15)
let c0 = imag(y0)/w
let c1 = imag(y1)/w
let c15 = imag(y15)/w
let c_lsb_ff = 1e15*(c0 - c1)
let c_step_ff = 1e15*(c0 - c15)/15
let c0_ff = 1e15*c0
let c15_ff = 1e15*c15
let q_code0 = imag(y0)/real(y0)
let q_code15 = imag(y15)/real(y15)
* frequency step per LSB at 2.44 GHz, 2 nH ideal coil: tank C there is
* 2.13 pF differential; df = f*dC/(2C)
let df_lsb_mhz = 2440*(c_step_ff*1e-15)/(2*2.13e-12)
print c_lsb_ff
print c_step_ff
print c0_ff
print c15_ff
print q_code0
print q_code15
print df_lsb_mhz
.endc
.end
