* Clock spine from clk_rx to the delay lines of 18 lanes; far is the lane at the end of one branch
.subckt spine drive far vdd vss

* clk_rx sits in the middle of the module, as the clock lane does in the bump map, so the spine
* runs 0.75 mm each way past nine lanes at 83 um pitch. Wire estimate: Metal4 1 um wide at
* 0.088 ohm/sq and 0.15 fF/um, three pi sections a branch of 22 ohm and 37.5 fF.

* branch to the far lane: three lanes at each of its first two nodes, two more beside the far lane,
* whose own delay line is the bench's or the lane's
r_far1 drive far1 22
r_far2 far1 far2 22
r_far3 far2 far 22
c_drive drive vss 37.5f
c_far1 far1 vss 37.5f
c_far2 far2 vss 37.5f
c_far far vss 18.75f
xload_far1 far1 vdd vss spine_load lanes=3
xload_far2 far2 vdd vss spine_load lanes=3
xload_far far vdd vss spine_load lanes=2

* the other branch, three lanes at each node
r_near1 drive near1 22
r_near2 near1 near2 22
r_near3 near2 near3 22
c_near1 near1 vss 37.5f
c_near2 near2 vss 37.5f
c_near3 near3 vss 18.75f
xload_near1 near1 vdd vss spine_load lanes=3
xload_near2 near2 vdd vss spine_load lanes=3
xload_near3 near3 vdd vss spine_load lanes=3
.ends spine

* The delay lines that a bench does not hold, seen from the spine: their input stage (dcdl_input)
* and the lead inverter that it drives (dcdl_stage), at the schematic's sizes. A test compares
* these sizes with the delay line's netlist.
.subckt spine_load in vdd vss lanes=1
xin_p mid in vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 m={lanes}
xin_n mid in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m={lanes}
xlead_p lead mid vdd vdd sg13_lv_pmos w=9u l=0.2u ng=1 m={lanes}
xlead_n lead mid vss vss sg13_lv_nmos w=3u l=0.2u ng=1 m={lanes}
.ends spine_load
