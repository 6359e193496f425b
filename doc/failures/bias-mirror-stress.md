# Bias mirrors under diffusion stress

## Failure

MN1 and MN3 of the bias cell were drawn as ABBA in one diffusion of four 1 um fingers, so MN1 (the input side) owned both end fingers and MN3 the two inner ones. With the drawn sa and sb in the extracted netlist, the VBP reference current stood 14.1, 12.2 and 15.8 % above the current into MN1 at tt, ss_cold and ff_hot (ref_ratio of comp_tail on the extracted cells of commit 003470c), against 6.2 % at tt on the schematic, where no stress applies. MP3 and MP4 were single fingers with two open ends between the halves of the PMOS reference, so they copied it with other stress than its own fingers.

## Fix

MN1 and MN3 are drawn as AB and BA in two diffusions, and MP3 and MP4 share one diffusion at the centre of the PMOS row, so that every finger of both mirrors has one open end and one shared strip. The reference then stands 8.9, 6.5 and 11.1 % above the input current (same bench, after the redraw). The rest comes from the drain voltages of MN1 (0.19 V under the cascode) and MN3 (VBP) and is not changed here. At tt the final VBP moves from 0.7057 to 0.7093 V, VBN from 0.6629 to 0.6601 V and VCM from 0.3978 to 0.3893 V (bias_wake), and the cell grows from 85.9 to 87.8 um in width.
