* PITAR delay line with its lane loads, clocked from tclk through clk_rx and the spine, its code pins
* held by the including deck's control section, and its own supply on vdd_line

* 1 GHz clock through the pad, clk_rx and the spine, on the line's supply
.include ../spice/spine.spice
.include spine_drive.inc
vspine vdd_spine vdd_line 0

* code pins through a 1 kohm source, set by the control section
vsel0 sel0_source 0 0
vsel1 sel1_source 0 0
vsel2 sel2_source 0 0
vsel3 sel3_source 0 0
vfine0 fine0_source 0 0
vfine1 fine1_source 0 0
vfine2 fine2_source 0 0
vfine3 fine3_source 0 0
vfine4 fine4_source 0 0
vfine5 fine5_source 0 0
vfine6 fine6_source 0 0
rsel0 sel0_source sel0 1k
rsel1 sel1_source sel1 1k
rsel2 sel2_source sel2 1k
rsel3 sel3_source sel3 1k
rfine0 fine0_source fine0 1k
rfine1 fine1_source fine1 1k
rfine2 fine2_source fine2 1k
rfine3 fine3_source fine3 1k
rfine4 fine4_source fine4 1k
rfine5 fine5_source fine5 1k
rfine6 fine6_source fine6 1k

xdut in sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 out outb vdd_line 0 dcdl

* lane loads: even slicer and the /2 divider on out, odd slicer and the even retiming latch on outb,
* and about 40 um of route to each
xslicer_even data ref out even_q even_qb vdd 0 slicer
xslicer_odd data ref outb odd_q odd_qb vdd 0 slicer
xdiv out vdd half halfb vdd 0 clk_div2
xretime half outb even evenb vdd 0 latch
c_out_route out 0 6f
c_outb_route outb 0 6f

* slicer inputs: a steady level above ref from a 50 ohm source, and the lane's own reference
vdata data_source 0 {vdd/2+0.1}
rdata data_source data 50
xref ref vdd 0 vref_div
