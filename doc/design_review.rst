Design review
=============

The plan of the column was reviewed before any circuit was drawn, by hand calculation from the
kit's model cards. Each finding below was folded into the plan, and each serious or major one is
covered by a bench or run named in the last column. A second reading of the plan found two more
cases (R1 and R2), which were checked against the first transistor column. Figures in the last
column are schematic, from ``signoff run signoff/altseg.toml`` in the CI run of 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - Bright row at ss_cold and 3.135 V. The headroom chain left out the RST feedthrough on FD
       and the IR drop of 12 uA through the wire from the far segment, so the linear swing fell
       under 600 mV.
     - serious
     - Headroom is budgeted after RST falls at the far segment. Segment 0 is the far end, the
       sink is a wide-swing cascode, the follower and both switches are wide, and the read row's
       RST is held high before its row.
     - ``swing`` at ss_cold on segment 0; ``column`` prints ``bus_reset_far_v`` and
       ``fd_reset_v`` at every corner
   * - DR2
     - ss_hot. The 1:12 mirror copies the noise of its diode 144 times in power, which takes the
       read noise near 900 uV.
     - serious
     - The mirror gate sits behind a resistor and a MIM capacitor to VSS, so the diode's noise is
       cut far below the CDS band, and the sink devices are long for flicker. Wake-up is judged
       again with the filter in place.
     - ``noise`` at every corner prints the SF, sink, switch and kT/C parts apart;
       ``sink`` prints ``wake_pct``
   * - DR3
     - A reference run with every phase held longer also keeps RST high longer, and the native
       reset's subthreshold creep moves the reference level by tens of mV.
     - major
     - Each judged sample has its own reference run, identical up to that sample, in which only
       the sample edge and the edge sharing its instant move, by 1 us.
     - ``column`` ``reset_settle_mv`` and ``signal_settle_mv`` at every corner
   * - DR4
     - EN and SHS fell together at 880 ns, so the sink could stop before the sample, and TX's kick
       on FD at 400 ns could reach OUTR before SHR opened.
     - major
     - EN falls at 890 ns (900 ns since R30). The TX driver rises slowly and the SHR and SHS
       drivers fall fast (SHR falls at 370 ns since R30).
       The TX line first dips to about -0.5 V for a nanosecond before it rises, as the latch
       node couples through the slow driver, and the 10% margin does not see that dip. The
       reset reference run delays TX too, so its effect is inside ``reset_settle_mv``.
     - ``column`` prints ``margin_tx_ns`` and ``margin_en_ns`` (1.5 to 2.4 ns and 9.8 ns at the
       four lock corners); the settle figures would show a race
   * - DR5
     - ``.noise`` linearises about an operating point in which FD floats, so the follower can be
       cut off and the figure is little more than kT/C.
     - major
     - The noise deck holds FD and PD at the transient's signal-phase levels through 1 Tohm and
       compares the operating point of FD and the bus with the transient.
     - ``noise`` prints ``op_check_mv``, held by a project row at 10 mV
   * - DR6
     - Reading a bright row first after power-up started OUTS at 0 V and never ran the hard
       hand-over from a row whose bus floated up while the sink was off.
     - major
     - The column bench reads dark row 30 as a warm-up, then bright row 31 on segment 0 and dark
       row 32 on segment 1. The sequencer will load its start row at reset.
     - ``column`` at every corner; the sequencer bench (pending)
   * - DR7
     - The models configuration runs no DRC, LVS or extraction, so a layout slip such as a dummy
       switch tied to GBUS could not be caught.
     - serious
     - The drawn segment gets a configuration of its own of kind analog, and the column benches
       take its extracted netlist.
     - ``signoff run signoff/segment.toml`` and the layout fault, both pending until the segment
       is drawn
   * - DR8
     - Budget arithmetic put each switch junction at 0.6 fF and settling at four time constants.
     - minor
     - Bus load taken as 1.8 pF and settling as 6.4 time constants, still inside 400 ns.
     - ``column`` ``signal_settle_mv`` at ss_hot
   * - R1
     - The bright row's 12,000 e- gives only 360 mV if C_FD comes out at 4 fF, so settling would
       be judged on a step well under the 600 mV swing that the column must handle.
     - major
     - Signal settling is judged in a second read whose bright charge is scaled from the first
       read to give at least 650 mV at the CDS output. ``signal_mv`` stays at 12,000 e-.
     - ``column`` prints ``settle_step_mv``, held by a project row at 600 mV (611 to 621 mV at
       the four lock corners, with ``signal_settle_mv`` 0.06 to 0.41 mV)
   * - R2
     - The wake-up figure compared the current at 100 ns with the current at 850 ns, which still
       drifts with a slow mirror-gate filter, so a slower filter looked better.
     - major
     - The final current is read from a second run in which EN has been on for more than ten
       filter time constants.
     - ``sink`` ``wake_pct`` at every corner (0.11 to 0.57%, with EN held on for 30 us, more
       than 13 filter time constants, in the final-current run)

Review of the first column
--------------------------

The first whole column was then read as at a design review (every cell and bench, the waveform of
rows 30 to 32, the logs at each corner), and three kinds of case were simulated on copies of the
project. The cases continue the numbering. R14 and R15 belong to the sequencer and the model and
are covered with them. Figures in the last column are from the CI run named in the README's
results, on the extracted segment unless the entry says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R3
     - The swing ramp was read as the first row after power-up, when the rising bus lifted FD
       through the follower, so the signed swing (1,247 mV) was kinder than a read after a read
       row (983 mV). The noise bench's operating point had the same history.
     - major
     - Every one-segment bench now reads pixel 30 in the row before each read of pixel 31. The
       swing ramp is read twice, after a dark and after a saturated row, and the worse is
       judged. The column bench prints FD's reset level for each of its three rows.
     - ``swing`` at ss_cold (``out_dark_mv``, ``out_saturated_mv``, ``out_mv``); ``column``
       ``fd_reset30_v`` to ``fd_reset32_v``; ``noise`` ``op_check_mv``
   * - R4
     - The sink's first wake after a long off time kicked its filtered mirror gate, which
       recovered over microseconds. The column bench's reference runs read the recovery as
       settling error (0.52 mV at ff_hot), and the compare ratio fell to 1.08 at ff_hot.
     - major
     - EN now runs in every row, blanking included, and the column bench judges rows 31 and 32
       after six rows of reads. The wake-charge cancel was trimmed (Md W 1.8 um) so that the
       leftover kick is centred over the corners. The compare bench judges the bright-minus-dark
       difference of each column against a dark twin in the same deck.
     - ``column`` ``reset_settle_mv`` and ``signal_settle_mv`` at every corner (design target
       at most 0.5 mV); ``compare`` ``settle_ratio``
   * - R5
     - Wake-up was judged on one wake after 30 us off, while operation pulses the sink every row.
     - minor
     - The sink bench also runs 36 rows back to back. ``wake_pct`` is the worse of the single
       and the periodic wake, both against the held-on current.
     - ``sink`` ``wake_pct``, ``wake_single_pct``, ``wake_periodic_pct`` at every corner
   * - R6
     - The noise post-processing dropped every level-shifter and driver device.
     - minor
     - Their part is printed as its own figure and counted in ``read_uv``, with each fully-on
       output NMOS taken as 4kT/R_on from its operating point.
     - ``noise`` ``ls_uv`` at every corner
   * - R7
     - The order of the TX kick and the SHR opening (1.5 ns at ff_hot) rests on two level
       shifters' delays, which mismatch moves.
     - minor
     - The fpn bench prints ``margin_tx_ns`` for each mismatch sample, held by a project row in
       which every sample must be at least 0.
     - ``fpn`` with 30 samples, row ``sample_order_tx_mismatch``
   * - R8, R16
     - The hold capacitors (12.1 um square), the sink's filter capacitor (30 um square) and its
       1,000 um resistor did not fit a 7 um column, and the MIM rule capm.2b limits a plate in a
       7 um strip to 5.52 um.
     - major
     - Every column-bottom capacitor is made of MIM units at most 5.5 um wide and long, the
       sink's filter resistor is folded into ten segments, and the column bottom's signals use
       met1 and met2. The README's floorplan table gives each block's height at 7 um pitch,
       estimated from the devices until the bottom is drawn.
     - README floorplan table; every bench runs the reshaped devices
   * - R9
     - Start-up and the power sequence were not shown, and the level shifters' latches are
       undefined while the 1.8 V supply is down.
     - minor
     - A start-up bench runs both supply orders with 100 ns and 100 us ramps and counts every
       state that is not as intended (sink current, each level-shifter output). The README states
       the power sequence.
     - ``startup`` ``wrong_states``, held at 0 by the specification's row ``startup`` at every corner
   * - R10
     - Once a segment is drawn, the bus estimate for the undrawn segments may disagree with it.
     - minor
     - The bus model takes 0.146 fF/um, the drawn GBUS's own extracted figure, for the undrawn
       sections, and the drawn segments' sections and row wires carry no capacitance of their own
       in the benches.
     - ``column``, ``compare`` and the one-segment benches on the extracted segment
   * - R11, R12, R13
     - The read depended on the previous row's light (12,000 e- read 12 mV higher after a bright
       row), because the soft reset refilled whatever the moving bus coupled into FD. Moving SEL
       one clock after RST (R12's fix) left about 1.5 mV, and the soft reset's age would follow
       each pixel's earlier light under a rolling shutter (R13).
     - serious
     - The reset was rebuilt. (1) A column switch holds the bus at VDDL from 0 to 70 ns while SEL
       and SEG are closed, which is the bus held at one level during the reset, so neither the
       bus nor the follower's source carries history into FD. R12's SEL at 70 ns was tried first:
       the follower's floating source then kept the pixel's own last bus level and moved FD's
       reset 12 mV. (2) The pixel supply VPIX, shared by the reset and follower drains, is pulled
       to VDDL from 10 to 30 ns by a column driver, so FD is reset hard to one level and then soft
       for 30 ns: every read's reset has the same age whatever the pixel saw before. (3) SHS closes
       at 490 ns, after TX, so the hold capacitor's charge sharing does not move the bus during the
       transfer. (4) The shutter row comes after the signal sample with its own VPIX pulse, which lasts
       until TX is fully on, so a shutter's charge never reaches a read's reset and the
       photodiode leaves every shutter at one level. (5) C_FD grew to about 3.2 fF so that
       12,000 e- transfer completely.
     - ``history`` ``lag_mv`` at every corner (0.17 to 0.44 mV), held at 1 mV by row
       ``history_lag``; it reads
       0 and 12,000 e- after dark, 12,000 e- and saturated rows, and after 12,000 e- collected
       before the shutter (a pixel refilled shortly before its read) against an empty shutter
       (a pixel left at its reset level)
   * - R14
     - Icarus under d_cosim runs once per ngspice process, so a column deck that runs its reads
       and four reference runs after ``reset`` would sample nothing in the references and report
       settle errors near 0 mV.
     - serious
     - The column deck takes the sequencer and decoder as a Verilator library, which runs again
       after ``reset``. Every transient checks the RST, TX, SHR, SHS and EN edges that it should
       contain against the row timeline; a missing edge voids the run and each edge more than
       0.5 ns off counts in ``edge_errors``. The reference runs stop the bench clock for 1 us
       instead of moving PWL edges.
     - ``column`` at every corner: 194 edges checked and 0 off the timeline in each corner's six
       transients (CI run at 47928ff)
   * - R15
     - The model's settling took the follower's conductance as gm + gmb, while FD floats during
       settling and follows the source through Cgs, so the model would fall 17 to 23% short of
       the transistors at ss_hot.
     - major
     - The model takes gm(1 - Cgs/C_FD) + gmb, with Cgs measured by AC on the pixel block so
       that it holds the overlap, and C_FD from the same block at the corner. With the
       operating point's intrinsic Cgs alone (about 1.25 fF against 1.95 fF) the model was about
       15% fast in a scratch run of the model bench.
     - ``model`` ``settle_error_pct`` 6.2, 5.5, 5.7 and 9.8% at tt, ss_cold, ss_hot and ff_hot (CI
       run at 47928ff)

Review of the built column
--------------------------

The release was then read as at a design review, and the plan was read again after its rewrite. The
cases continue the numbering (R17 to R36). R32 and the column bottom's part of R31 belong to the
drawn column bottom and are covered with it. S1 was found later, on a stack of two drawn segments.
Figures in the last column are from the CI run named in the README's results unless the entry names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R17, R27, R34
     - The bench photodiode kept 14% of 12,000 e- after its transfer, because its 2 fF floor rose
       with TX, so the swing signed against the FD step was about three times the swing in charge.
       A photodiode held at its pinning level instead would turn TX into a reset path (R27), and
       INL over a full well set at 10% gain loss cannot reach 0.5% (R34).
     - serious
     - The photodiode model (``ppd``) keeps its electrons on a node of its own, holds no charge
       above its 1.5 V pinning level and is never held by a source: electrons leave only while
       TX's channel lies above the well's potential, at a rate that vanishes with the charge, so an
       emptied photodiode supplies none and TX's coupling stays off the well. With complete
       transfer the swing in charge fell to 238 mV at ss_cold, because FD's soft reset left it
       only about 0.3 V above TX's channel potential. RST now runs from a 4.5 V row-driver rail, so
       FD resets hard to the pixel supply, and TX's high level is 3.0 V in a read. At 3.0 V a
       shutter left TX's photodiode side where its history put it (about 700 e- of lag), so TX's
       row driver takes TX to the 4.5 V RST rail for the shutter's first 10 ns, while a new
       sequencer phase (TX boost) is high, and steps it to 3.0 V a clock before VPIX rises.
       ``swing`` judges the output against electrons from the dark read, and the model's INL ramp
       runs to the full well.
     - ``transfer`` ``pd_left_pct`` at every corner (row ``pd_left``) and its 0 e- case;
       ``history`` ``lag_mv`` at every corner (row ``history_lag``);
       ``swing`` ``out_mv``, ``full_well_e`` and ``gain_uv_per_e`` at ss_cold (row
       ``cds_swing``); ``model`` ``inl_pct`` at every corner (stretch row ``model_inl``);
       every bench that reads prints the electrons left after TX
   * - R18, R28, R35
     - The hard reset pushed 2.7 pC per column into the 1.8 V logic supply, the power row clipped
       that return and the supply's own draw, and the idle pixels' load on VPIX was undercounted.
       With VDD first, the reset drain back-feeds an unpowered low rail.
     - serious
     - The reset drain and the clamp take their own low rail VLOW, a pin that sinks. Each supply
       of the column bench sees one column's share of a supply network (series resistance and
       decoupling). The power row counts each supply's gross draw. ``segment_off`` gives each idle
       pixel its follower, reset and transfer devices on VPIX, VPIX's wire takes the drawn
       segment's width, and the shutter runs inside the read's hard reset, so one VPIX pulse a row
       serves both and the charge that VPIX moves is halved. The power sequence states VLOW's
       order.
     - ``column`` ``power_uw`` at tt (row ``power``) and the supplies' figures; ``startup`` with
       VLOW and the row drivers' rails first and last (row ``startup``)
   * - R19
     - The bus wire's R and C were the same at every corner.
     - serious
     - The bus and row wires are the kit's met2 and met3 resistors, whose sheet resistance, width
       tolerance and temperature coefficient follow the corner, and their capacitance takes the
       cap corner's dielectric factor from the kit's extraction rules.
     - every bench with the wire prints ``bus_wire_r_ohm`` and ``bus_wire_c_ff`` at its corner
   * - R20
     - The model's wake-up was read from the sink's own transient, so it could not disagree with
       it, and its settle errors were tails alone.
     - major
     - The kick is the charge that M1 and Md push onto the mirror gate, each simulated alone with
       the gate held, over the gate's capacitance, with the filter's time constant. The model's
       settle rows say that they are the exponential tails alone.
     - ``model`` ``wake_difference_pct`` at every corner (row ``model_wake_against_transistors``)
   * - R21
     - A power-up reset that saw no clock edge left the start row and exposure unknown.
     - major
     - Every address and output is a flip-flop cleared by the reset without a clock, and the first
       edge after release takes the start row and exposure from their inputs. The minimum reset
       is stated in the datasheet.
     - ``sequencer`` reset test (rst_n low 0 to 2 ns, first edge at 5 ns), row
       ``sequencer_reset``; ``flow`` on the changed RTL
   * - R22, R29, R30
     - The sample order rested on 1.6 to 2.6 ns with 7 um of row line, while in an array the row
       lines come from the side and SHR runs along the bottom, 6 to 9 ns later at the far column.
     - major
     - The column bench drives full row lines and full SHR, SHS and EN lines (RC and every
       column's gate load) from their own sources at one side and judges the order at the near
       and the far column. SHR now falls at 370 ns, three clocks before TX rises, and EN at
       900 ns, two clocks after SHS, because the phases reach the far column 12 to 17 ns after the
       near one. The lines count one column's share in the power row.
     - ``column`` ``margin_tx_ns`` and ``margin_en_ns``, the worse of near and far (rows
       ``sample_order_tx`` and ``sample_order_en``)
   * - R23
     - Reads were not converged at the benches' tolerances.
     - minor
     - ``make convergence`` runs the column, history and swing benches at tt at their own
       tolerance and ten times tighter, and writes the differences.
     - the recorded convergence run in the README
   * - R24
     - The model's noise summed fewer parts when spectra were missing, swing counted from 0 V, and
       its measures reused names.
     - minor
     - Both fail on a missing part, swing counts from the dark read and names each measure apart,
       and the worse-of pick is tested in both orders.
     - ``tests/test_model.py``, ``tests/test_swing.py``
   * - R25, R33
     - The converter's window, sampling switch and kickback were in no bench.
     - minor
     - The judged benches keep the fixed 100 fF. The ``converter`` bench puts a sampling switch
       with a 100 fF capacitor reset before each conversion behind OUTR and OUTS, and prints the
       kickback and the carry into the next read.
     - ``converter`` at every corner (row ``converter_carry``); the datasheet's window
   * - R26
     - The plots named a machine path as their run.
     - minor
     - Every plot names its run by commit, configuration, bench and corner.
     - the plots in ``doc/``
   * - R31
     - Three segments abutted at 7 um gave 64 hvntm.2 errors (0.44 against 0.7 um).
     - serious
     - The pixel's nsdm and hvntm run across the whole pitch and merge with the neighbours'.
     - DRC of ``segment_tile`` in ``signoff/segment.toml``; fault ``hvntm_inside_edge``
   * - R36
     - The plan's budget table disagreed with itself and with the README.
     - minor
     - The plan is read-only to the project, so the README carries the budget table, each figure
       with its run and machine.
     - the README's budget table
   * - S1
     - Stacked segments joined their local buses, because LBUS ran to both segment edges.
     - serious
     - LBUS stops 0.14 um above each pixel's foot, and only pixels 1 to 31 bridge the gap.
     - LVS of ``segment_stack`` in ``signoff/segment.toml``; fault ``lbus_through_segment``
