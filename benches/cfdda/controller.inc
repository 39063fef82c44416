* The controller (design/cfdda/cfdda_ctrl.v) in ngspice's d_cosim, for the benches that include
* this file: a 32 kHz clock, the reset, bridges to and from the block, and PD and TRIM at the
* block's supply. The deck gives EN_A, REQ2_A, REQ1_A and REQ0_A (0 V or 1 V); READY_D is ready.
* Verilator starts every flop at 0 until the reset edge at 50 ns, so HOLD keeps PD high over the
* first microsecond as well.
* The clock is digital, from d_osc, and rises at 15.63207 us + k x 31.25 us. An analog pulse
* through a bridge cost each edge about 17 time steps for its two breakpoints 10 ns apart.
* init_phase places the rising edge where the bridged pulse put it, between the trim_step
* bench's skewed request bits.
Vclkc CLKC 0 0
aclk CLKC d_clk clock
.model clock d_osc(cntl_array=[0 1] freq_array=[32000 32000] duty_cycle=0.5 init_phase=-0.08145)
Vrst RST_A 0 pwl(0 1 40n 1 50n 0 1u 0 1.01u 1)
* OK counts as high above 1.5 V and as low below 1.0 V
BOKN OKN_A 0 V = v(OK)/2.5
* digital nets in lower case with a d_ prefix: ngspice shares one name space with the analog nets
aadc [RST_A OKN_A EN_A REQ2_A REQ1_A REQ0_A] [d_rst_n d_ok d_en d_req2 d_req1 d_req0] adc
actrl [d_clk d_rst_n d_ok d_en d_req2 d_req1 d_req0] [d_pd d_t2 d_t1 d_t0 d_ready] ctrl
adac [d_pd d_t2 d_t1 d_t0 d_ready] [PD_D T2_D T1_D T0_D READY_D] dac
.model adc adc_bridge(in_low=0.4 in_high=0.6)
.model ctrl d_cosim simulation="$ROOT/build/ctrl/cfdda_ctrl.so"
.model dac dac_bridge(out_low=0 out_high=1 t_rise=10n t_fall=10n)
Vhold HOLD 0 pwl(0 1 1u 1 1.01u 0)
BPD PD 0 V = v(VDD)*max(v(PD_D), v(HOLD))
BT2 T2 0 V = v(VDD)*v(T2_D)
BT1 T1 0 V = v(VDD)*v(T1_D)
BT0 T0 0 V = v(VDD)*v(T0_D)
