# Clock power of the routed control

## Failure

With the stock clock tree the routed control drew 66.9 uW at tt with the activity of continuous conversion, 44 uW of it in the clock: a clkbuf_16 tree, latency-balancing delay buffers and dummy loads up to bufinv_16, for a block of about 46 flip-flops at 12 MHz.

## Fix

`CTS_ARGS` in `flow/config.mk` limits the tree to clkbuf_2 and clkbuf_4, with no insertion delay and no dummy loads. Logic power fell to 43.3 and then 31.57 uW (`tclsh flow/run.tcl`, 2026-12-23), with setup and hold still met at both corners. Most of what is left is the flip-flops' own clock power.
