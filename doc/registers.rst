PITAR registers
===============

The register block (``pitar_regs``) sits in the RX die's logic on the die's own 125 MHz word clock, so it can be read while the forwarded clock is missing. It shows what the phase scans found, the lane map and the wake sequencer's state, and it holds the overrides and the scan's timing.

Bus
---

The bus is a plain strobe interface on the word clock. A write takes ``address``, ``write_data`` and a one-cycle ``write``. A read takes ``address`` and a one-cycle ``read``, and ``read_data`` is valid in the next cycle, when ``read_valid`` is high. Writes to read-only or unused addresses are ignored, and unused addresses read 0.

.. list-table::
   :header-rows: 1

   * - Signal
     - Width
     - Direction
   * - address
     - 8
     - in
   * - write, write_data
     - 1, 32
     - in
   * - read
     - 1
     - in
   * - read_data, read_valid
     - 32, 1
     - out

Register map
------------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0x00
     - STATUS
     - read
     - [3:0] wake state, [7:4] error cause, [8] link up, [9] quick retrain in progress or last done, [23:16] clock-present count of the last window
     - 0
   * - 0x01
     - BAD
     - read
     - [17:0] lanes that the last scan marked bad
     - 0
   * - 0x02
     - MASK
     - read
     - [17:0] bad-lane mask applied to the lane map and sent to the TX die
     - 0
   * - 0x03
     - USED
     - read
     - [17:0] physical lanes that carry a logical lane
     - 0
   * - 0x04
     - FORCE_MASK
     - read, write
     - [17:0] mask, [31] enable. When enabled, the mask replaces the scan's verdict at the next wake
     - 0
   * - 0x05
     - SCAN
     - read, write
     - [7:0] settle words, [15:8] window words, [19:16] retrain width in codes
     - 8, 16, 6
   * - 0x20 + lane
     - LANE
     - read
     - [6:0] code driven to the delay line, [14:8] left edge, [22:16] right edge, [24] bad, [25] trained, [26] the last retrain fell back to a full scan, [31:27] logical lane carried (31 for none)
     - 0, logical lane 31 until a map is applied
   * - 0x40 + lane
     - FORCE_CODE
     - read, write
     - [6:0] code, [31] enable. When enabled, the code goes to the lane's delay line in place of the scan's
     - 0

Lanes are numbered 0 to 17, so the lane pages end at 0x31 and 0x51. A scan needs at least one settle word and one window word, so a 0 written to either field is stored as 1. With no window word every code would pass. The scans use the SCAN fields directly, so they should be written only while no scan runs.

Wake states and error causes
----------------------------

The wake state in STATUS is the RX sequencer's. A cold wake goes from OFF through DETECT, ENABLE, SETTLE, SCAN, MASK and ALIGN to DATA. Idle keeps codes, edges and the map, and the next wake from IDLE is a quick retrain. An error holds until the link is disabled, and its cause stays readable until the next wake starts.

.. list-table::
   :header-rows: 1

   * - State
     - Name
     - Clock and dividers
   * - 0
     - OFF
     - en low, dividers and rx_div in reset
   * - 1
     - DETECT
     - rx_div released, counting div8 against the word clock
   * - 2
     - ENABLE
     - en high, lane dividers still in reset
   * - 3
     - SETTLE
     - lane dividers released, clk_rx settling
   * - 4
     - SCAN
     - all lanes scanning (full scan, or edge tracking in a quick retrain)
   * - 5
     - MASK
     - bad-lane mask on the sideband, lane map applied
   * - 6
     - ALIGN
     - waiting for the framing sequence and word alignment
   * - 7
     - DATA
     - link up
   * - 8
     - IDLE
     - en low, dividers and rx_div in reset, codes and map kept
   * - 9
     - ERROR
     - en low, dividers and rx_div in reset

.. list-table::
   :header-rows: 1

   * - Cause
     - Meaning
   * - 0
     - none
   * - 1
     - the forwarded clock's count was not steady before the detect time-out
   * - 2
     - the scans did not finish before the scan time-out
   * - 3
     - more bad lanes than spares
   * - 4
     - word alignment failed or timed out
   * - 5
     - the TX die got no mask before its time-out (TX die only)
   * - 6
     - the other die reported an error over the sideband
   * - 7
     - the forwarded clock's count left its range while in data

For example, a forwarded clock that never starts leaves STATUS at 0x00000019 (state 9, cause 1, count 0) about 8 us after the wake starts.
