Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation. The table keeps each
finding in the project's terms, with the fix and the bench or run that covers it. A second reading of the
corrected plan added the cases R1 to R5, which were then checked by simulation.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A write of 0 over a stored 1 at ss_cold or sf_cold: B reaches only VDD - Vtn through N6, so N4 cannot pull
       D down against a fully on P4, and the old value returns when CLK falls.
     - high
     - Column rail assist: the written column's vddc collapses while CLK is high and returns while the word line
       and the drivers still hold the cell, which is what completes the write (see Design failures). P3 and P4 are
       minimum width with L of 1 um.
     - write_margin bench (transient, 30 samples, every corner), run at sf_cold and ss_cold with 30 samples;
       the inverse pass of array_rw at every corner.
   * - DR2
     - Word line and write enables race the registered inputs at CLK rise, so an old row or old write data meets
       the new access.
     - high
     - Input latches transparent only while CLK is low and the dummy word line has fallen; predecoders on RA[1:0]
       and RA[3:2].
     - array_rw prints the peak of every unselected word line and the data line deficit at word line rise; its
       sequence crosses from word 31 to words 0 and 1 with opposite data.
   * - DR3
     - The replica ignored the data line and sense amplifier load, so the split and the model were wrong by a
       factor of 2.
     - high
     - The replica bit line carries a mux gate, a data line, write driver drains and an SA input gate. The split is
       defined at the SA inputs.
     - read_split at every corner with the row driver, the timer and real word line and SE loads.
   * - DR4
     - The whole-macro transient breaks the CI budget.
     - high
     - The array deck saves only its measured nets and runs with looser truncation tolerances. rw_typical shares the
       typical runs of rw_corners.
     - CPU time of each bench in the README's results table and the CI log. The 15-minute budget is not met yet and
       stands in the pending list.
   * - DR5
     - The power margin is mostly gone.
     - medium
     - Latches, D latches open only for writes, precharge only after every word line has fallen, the replica only in
       reads.
     - power bench at tt with the supply split by block.
   * - DR6
     - The offset budget counted only the input pair.
     - medium
     - Input pair 4/0.3 um, latch NMOS 3/0.35 um, latch PMOS 2/0.3 um, tail 2/0.13 um.
     - sa_offset with 30 samples at every corner.
   * - DR7
     - Precharge turns on before the word line falls.
     - medium
     - PRE_N is low only while CLK is low and the dummy word line has fallen.
     - array_rw read pass at every corner; power bench split by block.
   * - DR8
     - SE fires in writes, so Q takes the write data.
     - low
     - The replica word line runs only in reads.
     - array_rw checks Q at the end of every write and idle cycle (q_hold_errors, counted in bit_errors).
   * - DR9
     - The critical-charge search cannot bracket at C and D.
     - low
     - Each node is struck from the state in which it holds 0, the search stops at 20 times the 6T charge and
       reports the cap, and the bench prints the node that set the minimum.
     - seu bench, and the tests of its search code (a case that flips, one that never does, garbled input).
   * - DR10
     - The offset and split budgets named the wrong worst corner and window.
     - low
     - Budgets from the kit's currents.
     - read_split and sa_offset at every corner.
   * - DR11
     - The drawn tile's DRC and LVS were not in CI.
     - low
     - The tile gets signoff/tile.toml of kind analog once it is drawn.
     - Not built yet: the tile layout stands in the pending list.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Case
     - What was run
     - Status
   * - R1
     - The 15 unwritten cells of a written column hold their data on the collapsed rail, where their 0-to-1
       critical charge is a fraction of the 6T cell's.
     - seu prints qcrit_collapsed_ratio with vddc held at the collapsed level through a 5 ns window.
     - Holds for the design: the row qcrit_collapsed is unmet and listed in the pending list.
   * - R2
     - The input latches open at CLK fall while the old word line is still high.
     - The latches, PRE_N and WDEN wait for the dummy word line (reiquad_ctrl and replica_timer).
     - Fixed. array_rw measures the unselected word line peak (row wl_unselected_peak).
   * - R3
     - The checkerboard gives every word 00 or FF, so dead address bits or crossed data bits pass.
     - array_distinct writes a different byte to each of the 32 words and reads them back at tt.
     - Covered by the row rw_distinct.
   * - R4
     - The write margin bench left out the cells and wire that load vddc, so the rail collapsed too fast.
     - write_margin carries all 16 cells of the column and the wire estimates on vddc and the bit lines, and the
       rail assist has a defined pull-down to about Vtn.
     - Fixed in the bench and in column_io. The bench then found no figure at ff_hot with mismatch (see Design
       failures), which stays in the pending list.
   * - R5
     - The write margin was measured in one direction only.
     - write_margin measures writing 0 and writing 1 in each sample and prints the smaller.
     - Fixed in the bench.
