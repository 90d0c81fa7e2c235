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
     - EN falls at 890 ns. The TX driver rises slowly and the SHR and SHS drivers fall fast.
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
