* GAMLO fine-code controller cosim

* Set the compiled object paths: make -C rtl writes gamlo_cosim_so here
* (resolved from this file's folder; a later .param overrides it)
.include ../build/rtl/gamlo_ctrl_cosim.param

* Default words, overridable by a later .param
.param gamlo_fint=31 gamlo_frac=512

* Load the standard buffers
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Drive FINT0..5 from VDD by the word's bits
EFINT0 FINT0 VSS VDD VSS {floor(gamlo_fint/1)  - 2*floor(gamlo_fint/2)}
EFINT1 FINT1 VSS VDD VSS {floor(gamlo_fint/2)  - 2*floor(gamlo_fint/4)}
EFINT2 FINT2 VSS VDD VSS {floor(gamlo_fint/4)  - 2*floor(gamlo_fint/8)}
EFINT3 FINT3 VSS VDD VSS {floor(gamlo_fint/8)  - 2*floor(gamlo_fint/16)}
EFINT4 FINT4 VSS VDD VSS {floor(gamlo_fint/16) - 2*floor(gamlo_fint/32)}
EFINT5 FINT5 VSS VDD VSS {floor(gamlo_fint/32) - 2*floor(gamlo_fint/64)}

* Drive FRAC0..9 from VDD by the word's bits
EFRAC0 FRAC0 VSS VDD VSS {floor(gamlo_frac/1)   - 2*floor(gamlo_frac/2)}
EFRAC1 FRAC1 VSS VDD VSS {floor(gamlo_frac/2)   - 2*floor(gamlo_frac/4)}
EFRAC2 FRAC2 VSS VDD VSS {floor(gamlo_frac/4)   - 2*floor(gamlo_frac/8)}
EFRAC3 FRAC3 VSS VDD VSS {floor(gamlo_frac/8)   - 2*floor(gamlo_frac/16)}
EFRAC4 FRAC4 VSS VDD VSS {floor(gamlo_frac/16)  - 2*floor(gamlo_frac/32)}
EFRAC5 FRAC5 VSS VDD VSS {floor(gamlo_frac/32)  - 2*floor(gamlo_frac/64)}
EFRAC6 FRAC6 VSS VDD VSS {floor(gamlo_frac/64)  - 2*floor(gamlo_frac/128)}
EFRAC7 FRAC7 VSS VDD VSS {floor(gamlo_frac/128) - 2*floor(gamlo_frac/256)}
EFRAC8 FRAC8 VSS VDD VSS {floor(gamlo_frac/256) - 2*floor(gamlo_frac/512)}
EFRAC9 FRAC9 VSS VDD VSS {floor(gamlo_frac/512) - 2*floor(gamlo_frac/1024)}

* Sense bench nodes, MSB first: {RST_N, FRAC9..0, FINT5..0, REFCLK}
* (one threshold: an X band would give the clock two posedges)
AGAMLO_ADC [RST_N FRAC9 FRAC8 FRAC7 FRAC6 FRAC5 FRAC4 FRAC3 FRAC2 FRAC1 FRAC0
+ FINT5 FINT4 FINT3 FINT2 FINT1 FINT0 REFCLK]
+ [gamlo_d17 gamlo_d16 gamlo_d15 gamlo_d14 gamlo_d13 gamlo_d12 gamlo_d11 gamlo_d10 gamlo_d9
+ gamlo_d8 gamlo_d7 gamlo_d6 gamlo_d5 gamlo_d4 gamlo_d3 gamlo_d2 gamlo_d1 gamlo_d0] gamlo_adc
.model gamlo_adc adc_bridge (in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* Run the controller as a Verilator library; 200.5 ps stands for clock-to-output
* (off the benches' 6.25 ps step grid, 32.08 steps: an event landing exactly on a
* time point stops ngspice with a too-small step). An Icarus object would run once a process and leave
* the .ac and .noise after a transient without the controller.
AGAMLO_CTL [gamlo_d17 gamlo_d16 gamlo_d15 gamlo_d14 gamlo_d13 gamlo_d12 gamlo_d11 gamlo_d10 gamlo_d9
+ gamlo_d8 gamlo_d7 gamlo_d6 gamlo_d5 gamlo_d4 gamlo_d3 gamlo_d2 gamlo_d1 gamlo_d0]
+ [gamlo_q5 gamlo_q4 gamlo_q3 gamlo_q2 gamlo_q1 gamlo_q0] gamlo_cosim
.model gamlo_cosim d_cosim (simulation={gamlo_cosim_so} delay=200.5p)

* Convert to 0/1 V with 100 ps edges
AGAMLO_DAC [gamlo_q5 gamlo_q4 gamlo_q3 gamlo_q2 gamlo_q1 gamlo_q0]
+ [gamlo_u5 gamlo_u4 gamlo_u3 gamlo_u2 gamlo_u1 gamlo_u0] gamlo_dac
.model gamlo_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)

* Scale to the VDD-VSS rail
BGAMLO_A0 gamlo_a0 VSS V = v(gamlo_u0)*v(VDD,VSS)
BGAMLO_A1 gamlo_a1 VSS V = v(gamlo_u1)*v(VDD,VSS)
BGAMLO_A2 gamlo_a2 VSS V = v(gamlo_u2)*v(VDD,VSS)
BGAMLO_A3 gamlo_a3 VSS V = v(gamlo_u3)*v(VDD,VSS)
BGAMLO_A4 gamlo_a4 VSS V = v(gamlo_u4)*v(VDD,VSS)
BGAMLO_A5 gamlo_a5 VSS V = v(gamlo_u5)*v(VDD,VSS)

* Buffer to CF0..5 at transistor level
XGAMLO_B0 gamlo_a0 VSS VSS VDD VDD CF0 sky130_fd_sc_hd__buf_2
XGAMLO_B1 gamlo_a1 VSS VSS VDD VDD CF1 sky130_fd_sc_hd__buf_2
XGAMLO_B2 gamlo_a2 VSS VSS VDD VDD CF2 sky130_fd_sc_hd__buf_2
XGAMLO_B3 gamlo_a3 VSS VSS VDD VDD CF3 sky130_fd_sc_hd__buf_2
XGAMLO_B4 gamlo_a4 VSS VSS VDD VDD CF4 sky130_fd_sc_hd__buf_2
XGAMLO_B5 gamlo_a5 VSS VSS VDD VDD CF5 sky130_fd_sc_hd__buf_2
