# synth_cal.tcl: Yosys synthesis of erdon_cal (rtl/erdon_cal.sv) to sky130_fd_sc_hd.
# Run from the repository's root:  TMPDIR=/tmp TERM=xterm yosys -c scripts/synth_cal.tcl
# Writes build/logic/erdon_cal.v (the gate netlist that scripts/gen_cal_spice.py turns into
# cells/erdon_cal.spice) and build/logic/erdon_cal.stat.
#
# Cells: flops only dfrtp (async-reset) and dfxtp; the logic from the plain static gates. Low-power,
# clock, delay, probe and scan cells are left out, since the transistor benches power every cell
# from one VDD and VSS and the FSM's clock is not gated.

yosys -import

set lib    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set outdir build/logic
file mkdir $outdir

set dont_use {*lpflow* *probe* *clkbuf* *clkinv* *clkdly* *dlygate* *dlymetal* *dlclkp* *sdlclkp*
              *sdf* *sedf* *dlx* *dlr* *einv* *ebuf* *dfbb* *dfsb* *dfst* *edf* *fa_* *fah* *ha_*
              *maj3* *_0 *_16 *_12 *conb* *tap* *fill* *decap* *diode*}
set du {}
foreach p $dont_use { lappend du -dont_use $p }

# The kit cells as black boxes, so that their pin directions are known to check and insbuf.
read_liberty -lib $lib
read_slang rtl/erdon_cal.sv --top erdon_cal
hierarchy -check -top erdon_cal
synth -top erdon_cal -flatten
dfflibmap -liberty $lib {*}$du
opt_clean
abc -liberty $lib {*}$du
opt_clean -purge
# Output ports driven by another port or a constant would become SPICE aliases: buffer them.
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
tee -o $outdir/erdon_cal.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $outdir/erdon_cal.v
