# Clock power of the routed control

## Failure

With the stock clock tree the routed control drew 66.9 uW at tt with the activity of continuous conversion, 44 uW of it in the clock: a clkbuf_16 tree, latency-balancing delay buffers and dummy loads up to bufinv_16, for a block of about 46 flip-flops at 12 MHz.

## Fix

`CTS_ARGS` in `flow/config.mk` limits the tree to clkbuf_2 and clkbuf_4, with no insertion delay and no dummy loads. Logic power fell to 43.3 and then 31.57 uW (`tclsh flow/run.tcl`, 2026-12-23), with setup and hold still met at both corners. Most of what is left is the flip-flops' own clock power.

That left the IP at 43.00 + 31.57 = 74.57 uW against the goal of 70 uW on analog and logic power together. The registers that change only in the search (the strobe enables, the cross codes, the signs, octant and first decision, the code D, and the wait counter with its running flag) now take a clock from the kit's clock-gate cell (`rtl/khuphase_clock_gate.sv`, mapped to sky130_fd_sc_hd__dlclkp_1 by `flow/khuphase_clock_gate.v`), open in cycles 5 to 8 of each conversion and through the wait after PD. Logic power fell to 11.52 uW and the IP to 54.52 uW, with setup slack 3.908 ns, hold slack 0.135 ns and gate slack 0.323 ns over both corners (`tclsh flow/run.tcl`, 2026-12-23).
