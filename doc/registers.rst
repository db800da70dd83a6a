PITAR registers
===============

The register block (``pitar_regs``) sits in the RX die's common block on the die's own 125 MHz word clock, so it can be read while the forwarded clock is missing. It shows what the lane slices' phase scans found, the lane map and the wake sequencer's state, and it holds the overrides and the scan's timing.

The lanes' own fields (code, edges, pitch, the flags of the last scan and the forced code) stay in their slices. The register block reaches them through the register chain, which runs from the common block through slices 0 to 17 and back, on the word clock and the die's own reset. An access to a LANE, FORCE_CODE or PITCH page goes down the chain as a token that counts the lanes it still has to pass. The slice that takes it at count 0 answers a read with its fields or holds a FORCE_CODE write, and the token then goes on round to the common block.

Bus
---

The bus is a plain strobe interface on the word clock. A write takes ``address``, ``write_data`` and a one-cycle ``write``. A read takes ``address`` and a one-cycle ``read``, and ``read_data`` holds the register for the one cycle in which ``read_valid`` is high. The common block registers the bus at its ports, so at the pins of ``pitar_rx`` and ``pitar_top`` ``read_valid`` rises two cycles after the strobe for the common registers (0x00 to 0x05) and 40 cycles after it for a lane page, whose token passes two registers in each slice. A master must wait for ``read_valid`` before its next read. A read that comes while a lane page's read is in flight, or in the same cycle as a FORCE_CODE write, is dropped: it never returns data, and STATUS bit 11 says so. Writes never wait, and the chain keeps FORCE_CODE writes and lane reads in the order they came. Writes to read-only or unused addresses are ignored, and unused addresses read 0.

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
     - [3:0] wake state, [7:4] error cause, [8] link up, [9] quick retrain in progress or last done, [10] refused: the last SCAN write was refused, [11] dropped: a read was dropped since STATUS was last read, [23:16] clock-present count of the last window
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
     - [7:0] settle words, [15:8] window words, [19:16] retrain width in codes. Refused unless settle is at least 8, window at least 1 and width at least 1
     - 8, 16, 6
   * - 0x20 + lane
     - LANE
     - read
     - [6:0] code in use, the one decoded onto the delay line's sel and fine pins, [14:8] left edge, [22:16] right edge, [24] bad, [25] trained: the lane's scan, retrain or forced code of the current wake has ended and the lane is not bad, [26] the last retrain fell back to a full scan, [31:27] logical lane carried (31 for none)
     - 0, logical lane 31 until a map is applied
   * - 0x40 + lane
     - FORCE_CODE
     - read, write
     - [6:0] code, [31] enable. When enabled, the lane applies the code at its next start or retrain in place of a scan
     - 0
   * - 0x60 + lane
     - PITCH
     - read
     - [6:0] eye pitch in codes from the last full scan (0 when not found), [8] the last retrain tracked the same eye one pitch over, [9] the code in use is a forced one
     - 0

Lanes are numbered 0 to 17, so the lane pages end at 0x31, 0x51 and 0x71.

Scan timing
-----------

Every code of a scan is cleared, settles for the settle words and is then checked over the window words. The SCAN register refuses a write that would leave a code with no checked word or a retrain with no edge to find: a settle of fewer than 8 words (the FIFO's start after a clear), a window of 0 words, or a retrain width of 0 codes. A refused write keeps the old fields and sets STATUS bit 10, which stays set through reads and other writes until the next SCAN write is accepted. The slices take the SCAN fields at every code, so the register should be written only while no scan runs.

The wake sequencer derives its scan time-out from the same fields as the longest legal scan, a retrain that tracks both edges, moves one eye pitch over, tracks again and then falls back to a full scan, plus a fixed overhead of 20 words (16 in the slice and 4 for the port registers between the slice and the common block)::

   time-out = (128 + 4 x (2 x width + 1)) x (settle + window) + 20 words

At the reset values this is 4,340 words (34.7 us), at the smallest legal fields (8, 1, 1) it is 1,280 words, and at the largest (255, 255, 15) it is 128,540 words (1.03 ms). The timer is 17 bits wide, enough for the largest fields, so no legal setting can overflow it. The TX die waits for the mask at most 259,216 words (2.07 ms), which covers a scan left running by an aborted wake followed by the longest legal scan.

Overrides
---------

A forced code never reaches the delay line directly. The write goes down the register chain to its lane's slice, and the wake sequencer starts no scan while such a write is still on the chain. The lane slice applies it at its next start or retrain in place of the scan: the code in use becomes the forced code, bad is cleared, the PITCH page's forced bit is set, and the edges and pitch of the last scan are kept. A lane that carries data therefore never changes its code when FORCE_CODE is written. An override written in data takes effect at the next wake (a retrain, after idle), which ends with the framing sequence, so the word alignment follows the new code. Clearing the enable returns the lane to scanning at its next start or retrain. FORCE_MASK likewise acts at the next wake, in place of the scans' verdict.

Wake states and error causes
----------------------------

The wake state in STATUS is the RX sequencer's. A cold wake goes from OFF through DETECT, ENABLE, SETTLE, SCAN, MASK and ALIGN to DATA. Idle keeps codes, edges and the map, and the next wake from IDLE is a quick retrain. An error holds until the link is disabled, and its cause stays readable until the next wake starts.

SCAN starts every lane's scan (or retrain) once SETTLE has run its time and no lane has been busy for 8 words, so that a scan left running by an aborted wake has ended. It ends when every started lane has reported the end of its scan, retrain or forced code with its done toggle.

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
     - lane dividers released, clk_rx settling, any old scan ending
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
     - the scans did not finish before the scan time-out (see Scan timing)
   * - 3
     - more bad lanes than spares
   * - 4
     - word alignment failed or timed out
   * - 5
     - the TX die got no mask before its time-out (TX die only)
   * - 6
     - the other die reported an error over the sideband
   * - 7
     - the forwarded clock's count left its range after detection (ENABLE, SETTLE, SCAN, MASK, ALIGN or DATA). It is checked ahead of every other wait, so a clock lost in a scan or in alignment reads 7 rather than a scan, lane-count or alignment error

For example, a forwarded clock that never starts leaves STATUS at 0x00000019 (state 9, cause 1, count 0) about 8 us after the wake starts.
