* The lane's loads on the delay line's out and outb, for the benches that run the line for many codes:
* the devices whose gates sit on out and outb, and on the inverted clock inside the divider and the
* latch, at the schematics' sizes (slicer, clk_div2, latch), with their drains and sources on the
* rails, n on vss and p on vdd, so that each device's channel forms as it turns on. The cells'
* internal states and their outputs are left out; a test compares these sizes with the netlists.

* even slicer on out: the four precharge p, the two reset shorts and the tail n
.subckt slicer_clock clk vdd vss
xm7 vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xm8 vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xm9 vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xm10 vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xm19 vdd clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
xm20 vdd clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
xm0 vss clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
.ends slicer_clock

* rx_div's first stage: its clock inverter, the gates on clk, and the gates on its inverted clock
.subckt div2_clock clk vdd vss
xm1 clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm2 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xm6 vdd clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm13 vss clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xm15 vss clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xm22 vdd clk vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xm5 vss clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xm12 vdd clkb vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xm16 vdd clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm23 vss clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends div2_clock

* the even retiming latch: its clock inverter, the gates on clk, and the gates on its inverted clock
.subckt latch_clock clk vdd vss
xm1 clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm2 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xm5 vss clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xm8 vdd clk vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xm4 vdd clkb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
xm9 vss clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends latch_clock
