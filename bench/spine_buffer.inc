* Forwarded clock into a delay-line bench's in pin as the spine delivers it, for the benches that run
* the line for many codes: copies of clk_rx's last four stages (the gate that holds the clock, pre,
* clkb and clk, at the schematic's sizes) drive the loaded spine, all on vdd_spine. The pad, the
* receiver's bias and its squelch are left out, since they only shape the edge that reaches the gate.
* The bench prints the 20-80% edges at in, to be read beside the clock receiver bench's spine rows.
* The including deck sets tper, tclk and vdd_spine, and includes ../spice/spine.spice.

* the receiver's sharpened clock, a sine from 0 V at tclk that the gate and three inverters square;
* a sine sets no breakpoints, where a pulse would cut the time step at each of its corners
vsharp sharp 0 sin({vdd/2} {vdd/2} {1/tper} {tclk} 0 -90)

* gate: nclk = not (sharp and held), held high
xgate_p1 nclk sharp vdd_spine vdd_spine sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
xgate_p2 nclk vdd_spine vdd_spine vdd_spine sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
xgate_n1 nclk sharp stack 0 sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
xgate_n2 stack vdd_spine 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1

* pre, clkb and the spine driver clk
xpre_p pre nclk vdd_spine vdd_spine sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1
xpre_n pre nclk 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
xclkb_p clkb pre vdd_spine vdd_spine sg13_lv_pmos w=10.0u l=0.13u ng=1 m=1
xclkb_n clkb pre 0 0 sg13_lv_nmos w=5.0u l=0.13u ng=1 m=1
xdrive_p drive clkb vdd_spine vdd_spine sg13_lv_pmos w=24.0u l=0.13u ng=4 m=1
xdrive_n drive clkb 0 0 sg13_lv_nmos w=12.0u l=0.13u ng=4 m=1

* in is the far lane's pin
xspine drive in vdd_spine 0 spine
