# Strobe gates against the clock tree

## Failure

The first flow of the control built its clock tree with latency balancing, which put five clkbuf_16 delay buffers ahead of the AND gates that form the strobes (strobe = strobe_en & !clk). At the fast corner the enables then changed 0.35 ns before the inverted clock at the gates had fallen, so a strobe could glitch at the rising edge (hold slack -0.35 ns on the gates' data checks). OpenSTA's inferred gated-clock checks reported nothing, because it infers them only where a gated clock reaches a register, and the strobes leave the block through ports. On a small test netlist with a real race of -1.10 ns its inferred hold read +8.90 ns.

## Fix

`flow/khuphase_ctrl.sdc` puts a data check on each strobe gate (setup against the opening edge of the inverted clock, hold against its closing edge), which the flow repairs and `flow/figures.tcl` reports as gating_slack_ns. `CTS_ARGS` in `flow/config.mk` builds the tree without insertion delay. The gates' worst slack is now +0.359 ns over both corners with no hold buffers (`signoff sim build/flow_try.toml flow --corner tt`, 2026-12-23). Note that the margin rests on the enables' clock-to-output delay against the clock's arrival at the gates; nothing in the RTL holds it by construction.
