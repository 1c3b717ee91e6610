* cal_smoke: erdon_cal on the kit cells' transistors, tt, 1.2 V, 27 C, 20 MHz.
* The replica's answers are PWL sources laid on the FSM's expected schedule so that code 0 fails
* at TRIAL0, code 1 at TRIAL1 and code 2 passes: the transistors must lock code 3, flag 0, done at
* clk edge 11 after rst_n's release. Each answer settles 10 ns after the macro clock rises (the FSM's
* clk falls), a half cycle before the FSM samples it. Every output is checked at each of the
* control's sampling instants (clk falling) against the RTL's sequence.
* Run from the repository's root: ngspice -b tests/cases/cal_smoke.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/erdon_cal.spice

.param vdd=1.2
.temp 27

VDD VDD 0 {vdd}
* FSM clock = inverted macro clock: rising at 25 ns + k x 50 ns, 200 ps edges.
Vclk clk 0 PULSE(0 {vdd} 24.9n 0.2n 0.2n 24.8n 50n)
* Reset low from the start (clears every flop at once), released at 100 ns: edge 1 is at 125 ns.
Vrst rst_n 0 PWL(0 0 100n 0 100.2n {vdd})

* Replica detectors. Request at edge k (75 + 50k ns) -> answer at 75 + 50k + 35 ns.
* edge 3 PRESET c0 -> all1          (260)    edge 4 TRIAL0 c0 -> neither, fail (310)
* edge 5 PRESET c1 -> all1          (360)    edge 6 TRIAL0 c1 -> all0        (410)
* edge 7 TRIAL1 c1 -> neither, fail (460)    edge 8 PRESET c2 -> all1        (510)
* edge 9 TRIAL0 c2 -> all0          (560)    edge 10 TRIAL1 c2 -> all1, pass (610)
Vall1 all1 0 PWL(0 0 260n 0 260.2n {vdd} 310n {vdd} 310.2n 0 360n 0 360.2n {vdd} 410n {vdd}
+ 410.2n 0 510n 0 510.2n {vdd} 560n {vdd} 560.2n 0 610n 0 610.2n {vdd})
Vall0 all0 0 PWL(0 0 410n 0 410.2n {vdd} 460n {vdd} 460.2n 0 560n 0 560.2n {vdd} 610n {vdd}
+ 610.2n 0)

Xcal clk rst_n all0 all1 code0 code1 code2 done flag req_preset req_trial0 req_trial1 VDD 0 erdon_cal

* Loads of the control's inputs, about four gate inputs and wire each.
Cc0 code0 0 10f
Cc1 code1 0 10f
Cc2 code2 0 10f
Cdn done 0 10f
Cfl flag 0 10f
Cp req_preset 0 10f
Ct0 req_trial0 0 10f
Ct1 req_trial1 0 10f

.control
set num_threads=1
save clk rst_n all0 all1 code0 code1 code2 done flag req_preset req_trial0 req_trial1 i(VDD)
tran 0.1n 900n

* Expected outputs after clk edges 1..16, sampled at each edge + 25 ns (the control's instant).
compose ep values 0 0 1 0 1 0 0 1 0 0 0 0 0 0 0 0
compose e0 values 0 0 0 1 0 1 0 0 1 0 0 0 0 0 0 0
compose e1 values 0 0 0 0 0 0 1 0 0 1 0 0 0 0 0 0
compose ec values 0 0 0 0 1 1 1 2 2 2 3 3 3 3 3 3
compose ed values 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1
let half = 0.6
let errors = 0

* While reset is held, all outputs must be low.
let vp = -1
meas tran vp max v(req_preset) from=5n to=100n
let vq = -1
meas tran vq max v(done) from=5n to=100n
if vp lt -0.5 or vp gt half or vq lt -0.5 or vq gt half
  echo "error: outputs not low during reset"
  let errors = errors + 1
end

let k = 1
while k le 16
  let ts = 75n + 50n * k + 25n
  let vp = -1
  let v0 = -1
  let v1 = -1
  let c0 = -1
  let c1 = -1
  let c2 = -1
  let vd = -1
  let vf = -1
  meas tran vp find v(req_preset) at=$&ts
  meas tran v0 find v(req_trial0) at=$&ts
  meas tran v1 find v(req_trial1) at=$&ts
  meas tran c0 find v(code0) at=$&ts
  meas tran c1 find v(code1) at=$&ts
  meas tran c2 find v(code2) at=$&ts
  meas tran vd find v(done) at=$&ts
  meas tran vf find v(flag) at=$&ts
  if vp lt -0.5 or v0 lt -0.5 or v1 lt -0.5 or c0 lt -0.5 or c1 lt -0.5 or c2 lt -0.5 or vd lt -0.5 or vf lt -0.5
    echo "error: a measurement failed after edge $&k"
    let errors = errors + 1
  end
  let lcode = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half)
  let i = k - 1
  if (vp gt half) ne ep[i] or (v0 gt half) ne e0[i] or (v1 gt half) ne e1[i] or lcode ne ec[i] or (vd gt half) ne ed[i] or vf gt half
    echo "error: after edge $&k preset $&vp trial0 $&v0 trial1 $&v1 code $&lcode done $&vd flag $&vf"
    let errors = errors + 1
  end
  let k = k + 1
end

* Done rises after clk edge 11 (625 ns); its clk-to-Q and the cycle count follow.
let t_done = -1
meas tran t_done when v(done)=0.6 rise=1
let cycles = -1
if t_done gt 0
  let cycles = floor((t_done - 75n) / 50n)
  let clk_q_ps = (t_done - 625n) * 1e12
  echo "done_clk_to_q_ps = $&clk_q_ps"
else
  echo "error: done never rose"
  let errors = errors + 1
end
if cycles ne 11
  let errors = errors + 1
end
let t_done_ns = t_done * 1e9
let i_avg = -1
meas tran i_avg avg i(VDD) from=700n to=900n
let idle_uw = -i_avg * 1.2 * 1e6
let ldone = vd gt half
let lflag = vf gt half
echo "code = $&lcode"
echo "done = $&ldone"
echo "flag = $&lflag"
echo "cycles = $&cycles"
echo "t_done_ns = $&t_done_ns"
echo "locked_power_uw = $&idle_uw"
echo "errors = $&errors"
if errors eq 0
  echo "cal_smoke: locked code $&lcode, flag $&lflag, done at $&t_done_ns ns (edge $&cycles), passed"
else
  echo "cal_smoke: FAILED, $&errors errors"
end
.endc
.end
