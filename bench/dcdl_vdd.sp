PITAR delay line: supply sensitivity on out and outb at codes 0, 64 and 127, each code held

* supply_move is the move of vdd_line each way in mV; at 0 one run at the unmoved supply gives the
* delays from the pad instead (make dcdl-temp)
.param tper=1n tclk=1n dvclk=0 supply_move=10
.csparam tper={tper} tclk={tclk} supply_move={supply_move}
.csparam supply={vdd}

* supplies, the line's own moved by dvclk in mV, which dcdl_held.inc also gives the pad, clk_rx and the spine
vdd vdd 0 {vdd}
vclk vdd_line 0 {vdd+dvclk/1000}

.include dcdl_held.inc

.control
set num_threads=1
save v(pad) v(in) v(out) v(outb) v(vdd)

* The clock starts at 1 ns from a pad resting at vdd/2, so clk_rx's coupling starts near its running
* charge. Edges on out are counted from the first launch on in. The line's own start-up edges end
* before it (the last leaves outb at 1.1 ns at ss), and a run stops if out or outb moves between
* 0.2 ns before that launch and 0.3 ns after it, which is less than the line's shortest delay.
let counted = tclk - 0.1e-9
let vh = supply/2
let supply_stop = tclk + 8*tper + 5e-9

* Supply sensitivity from two runs with vdd_line supply_move up and down, for the line alone (from in)
* and for the clock path from the pad, on both slicer clocks: out rises after in and the pad rise, outb
* after in and the pad fall. Each delay is the mean over launches 4 to 7: at tt, ss and ff that mean
* is within 5% of the value 30 launches in, where a single early launch can be 10% off at ff.
* Alternate cycles differ by about 1 ps at ff, because the divider on clk_rx's det output toggles
* every other cycle, so the mean takes an even number of launches.
if supply_move < 0
  echo "Error: supply_move is the move each way and cannot be negative"
  quit 1
end
if supply_move = 0
  set moves = ( 0 )
else
  set moves = ( 1 -1 )
end
foreach code 0 64 127
  foreach sign $moves
    let millivolts = $sign*supply_move
    alterparam dvclk=$&millivolts
    reset

    * code pins: four binary selects of the tap, then the fine units as a thermometer
    let coarse = floor($code/8)
    let fine = $code - 8*coarse
    let bit = 0
    foreach name vsel0 vsel1 vsel2 vsel3
      let level = (floor(coarse/2^bit) % 2)*supply
      alter $name dc = $&level
      let bit = bit + 1
    end
    let bit = 0
    foreach name vfine0 vfine1 vfine2 vfine3 vfine4 vfine5 vfine6
      let level = (bit < fine)*supply
      alter $name dc = $&level
      let bit = bit + 1
    end
    tran 20p $&supply_stop uic

    let t_first = -1
    meas tran t_first when v(in)=$&vh rise=1 td=$&counted > /dev/null
    if t_first < 0
      echo "Error: no launch on in with code $code and vdd_line moved by $&millivolts mV"
      quit 1
    end
    let quiet = t_first - 0.2e-9
    foreach node out outb
      let t_moved = 1
      meas tran t_moved when v($node)=$&vh cross=1 td=$&quiet > /dev/null
      if t_moved < t_first + 0.3e-9
        echo "Error: the line's start-up reaches $node at the first launch with code $code and vdd_line moved by $&millivolts mV"
        quit 1
      end
    end

    let line_sum = 0
    let path_sum = 0
    let line_sum_b = 0
    let path_sum_b = 0
    let launch = 4
    while launch <= 7
      let t_pad = -1
      let t_in = -1
      let t_out = -1
      meas tran t_in when v(in)=$&vh rise=$&launch td=$&counted > /dev/null
      meas tran t_out when v(out)=$&vh rise=$&launch td=$&t_first > /dev/null

      * the pad edge that launched it: clk_rx and the spine take less than a period, and the
      * squelch latches may hold the first pad edges back, so pad edges are not counted
      let pad_from = t_in - tper
      meas tran t_pad when v(pad)=$&vh rise=1 td=$&pad_from > /dev/null
      if t_pad < 0 or t_in < 0 or t_out < 0 or t_pad > t_in
        echo "Error: no launch $&launch with code $code and vdd_line moved by $&millivolts mV"
        quit 1
      end

      * the same launch's falling half: in falls after its rise, and outb rises as out falls, so
      * after out's rise for this launch and before the next
      let t_pad_b = -1
      let t_in_b = -1
      let t_outb = -1
      meas tran t_in_b when v(in)=$&vh fall=1 td=$&t_in > /dev/null
      meas tran t_outb when v(outb)=$&vh rise=1 td=$&t_out > /dev/null
      let pad_from = t_in_b - tper
      meas tran t_pad_b when v(pad)=$&vh fall=1 td=$&pad_from > /dev/null
      if t_pad_b < 0 or t_in_b < 0 or t_outb < 0 or t_pad_b > t_in_b or t_outb > t_out + tper
        echo "Error: no falling launch $&launch with code $code and vdd_line moved by $&millivolts mV"
        quit 1
      end
      let line_sum = line_sum + t_out - t_in
      let path_sum = path_sum + t_out - t_pad
      let line_sum_b = line_sum_b + t_outb - t_in_b
      let path_sum_b = path_sum_b + t_outb - t_pad_b
      let launch = launch + 1
    end
    let line_delay = line_sum/4*1e12
    let path_delay = path_sum/4*1e12
    let line_delay_b = line_sum_b/4*1e12
    let path_delay_b = path_sum_b/4*1e12
    if $sign = 0
      set path_held = "$&path_delay"
      set path_held_b = "$&path_delay_b"
    end
    if $sign > 0
      set line_up = "$&line_delay"
      set path_up = "$&path_delay"
      set line_up_b = "$&line_delay_b"
      set path_up_b = "$&path_delay_b"
    end
    if $sign < 0
      set line_down = "$&line_delay"
      set path_down = "$&path_delay"
      set line_down_b = "$&line_delay_b"
      set path_down_b = "$&path_delay_b"
    end
  end

  if supply_move > 0
    * out under the names it always had, outb beside it
    let supply_ps_per_mv_$code = ($line_down - $line_up)/(2*supply_move)
    let path_ps_per_mv_$code = ($path_down - $path_up)/(2*supply_move)
    let supply_outb_ps_per_mv_$code = ($line_down_b - $line_up_b)/(2*supply_move)
    let path_outb_ps_per_mv_$code = ($path_down_b - $path_up_b)/(2*supply_move)
    print supply_ps_per_mv_$code path_ps_per_mv_$code supply_outb_ps_per_mv_$code path_outb_ps_per_mv_$code
  else
    * the delay from the pad's mid-swing crossing to out's and outb's rising edges (ps)
    let path_ps_$code = $path_held
    let path_outb_ps_$code = $path_held_b
    print path_ps_$code path_outb_ps_$code
  end
end
.endc
.end
