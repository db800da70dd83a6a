* PITAR receive pad and data channel as the lane holds them, for the IBIS benches

* Receive pad of rx_lane: pad_esd, both slicer inputs on one vref_div, and the wire-load estimates.
* The ESD cell's supply pin is its own port, so that a sweep can part the clamp currents by rail.
* Both slicer clocks are held low (precharge), which keeps the latches away from their balance point
* when the pad sits at ref. The input pairs (4/0.25 um) then lack the gate capacitance of their
* evaluation phase, which is small beside pad_esd's 200 fF.
.subckt ibis_rx_pad pad vdd esd_vdd vss
xesd pad esd_vdd vss pad_esd
xref ref vdd vss vref_div
c_pad_route pad vss 8f
c_ref_route ref vss 9f
xslicer_even pad ref vss even_q even_qb vdd vss slicer
xslicer_odd pad ref vss odd_q odd_qb vdd vss slicer
.ends ibis_rx_pad

* pkg20mm with the victim in the middle. The neighbours are quiet as in the lane: their own
* tx_driver and pad_esd, input held low through a kit buffer, and at the far end a pad_esd with
* 10 fF for two slicer inputs and their wire.
.subckt ibis_channel near far vdd vss
xbuf_left left vss vdd vss sg13g2_buf_2
xdrv_left left pad_left vdd vss tx_driver
xesd_left pad_left vdd vss pad_esd
xbuf_right right vss vdd vss sg13g2_buf_2
xdrv_right right pad_right vdd vss tx_driver
xesd_right pad_right vdd vss pad_esd
xch pad_left near pad_right far_left far far_right vss pkg20mm
xesd_far_left far_left vdd vss pad_esd
c_far_left far_left vss 10f
xesd_far_right far_right vdd vss pad_esd
c_far_right far_right vss 10f
.ends ibis_channel
