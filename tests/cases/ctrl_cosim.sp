* cfdda_ctrl in ngspice through d_cosim
* CTRL_SO stands for the library's absolute path, build/ctrl/cfdda_ctrl.so in the benches

* clock of 1 us, rising edges at 0.5 us + k us
Vclk clk_a 0 pulse(0 3.3 0.5u 10n 10n 490n 1u)
* Verilator starts every flop at 0 and sees no edge on an input that is low from the start, so
* rst_n falls at 55 ns to reset the model; without the edge pd and the code read 0 until the
* first clock edge
Vrst rst_a 0 pwl(0 3.3 50n 3.3 60n 0 2.2u 0 2.21u 3.3)
Ven en_a 0 pwl(0 0 5.2u 0 5.21u 3.3)
Vok ok_a 0 pwl(0 0 20.2u 0 20.21u 3.3 45.2u 3.3 45.21u 0)
* request 4, then 7 from 10.2 us
Vreq2 req2_a 0 3.3
Vreq1 req1_a 0 pwl(0 0 10.2u 0 10.21u 3.3)
Vreq0 req0_a 0 pwl(0 0 10.2u 0 10.21u 3.3)

* d_cosim takes the ports in the order of Verilator's model header
aadc [clk_a rst_a ok_a en_a req2_a req1_a req0_a] [clk rst_n ok en req2 req1 req0] adc
actrl [clk rst_n ok en req2 req1 req0] [pd t2 t1 t0 ready] ctrl
adac [pd t2 t1 t0 ready] [pd_a t2_a t1_a t0_a ready_a] dac
.model adc adc_bridge(in_low=1.0 in_high=2.0)
.model ctrl d_cosim simulation="CTRL_SO"
.model dac dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

Bcode code 0 v = 4*v(t2_a) + 2*v(t1_a) + v(t0_a)

.control
tran 10n 50u
* outputs 0.3 us after each rising edge
let k = 0
while k < 50
  let at = 0.8e-6 + k * 1e-6
  meas tran pd_k find v(pd_a) at = $&at
  meas tran code_k find v(code) at = $&at
  meas tran ready_k find v(ready_a) at = $&at
  echo "edge $&k pd $&pd_k code $&code_k ready $&ready_k"
  let k = k + 1
end
meas tran pd_fell when v(pd_a) = 0.5 fall = 1
meas tran ready_rose when v(ready_a) = 0.5 rise = 1
meas tran ready_fell when v(ready_a) = 0.5 fall = 1
echo "pd_fell $&pd_fell"
echo "ready_rose $&ready_rose"
echo "ready_fell $&ready_fell"
.endc
.end
