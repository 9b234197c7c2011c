Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan and who worked concrete cases by hand. A second reading of the
plan added case SR1. A review of the first whole-loop cut added cases FC1 to FC6, and a review
of the first release, which read its netlists, benches and raw files and re-ran some decks,
added cases RV1 to RV5 and PR2, PR5 and PR6. A review of the figures step and of the plan for
the lock flag, power-down and modes added cases RV6 to RV8, PR3, PR4, M1 and M2. Each row names
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss, -40 C, 1.62 V the loop locks near 0.95 V, where a standard-threshold
       transmission gate is off on both halves. A hold switch in series with the pump
       starves the up current, and a standard precharge gate leaves most of Ccal's old error.
     - serious
     - Three steering legs for each source (vctrl, dum, vcap), so nothing is in series with
       vctrl or vcap. The precharge gate is lvt on both halves. The mismatch rows also run at
       vcal = 0.85 V.
     - ``cal`` at vcal 0.6, 0.85 and 1.1 V on every corner and 8 seeds (mismatch_pct);
       project row ``precharge_ss_cold`` (precharge_error_mv at most 8 mV at ss_cold);
       ``pll`` lock at ss_cold
   * - DR2
     - A whole-loop ripple run at two tolerances in the model bench would cost about
       500 CPU-minutes in CI.
     - serious
     - The transistor ripple comes from a short run of pfd, cp_core and loop_filter inside
       the model bench. The tolerance-halving proof is a make target at tt.
     - CPU time of every bench and of the whole run, printed by ``.ci/run``; the ``model``
       bench's ripple run; ``make ripple-accuracy`` at tt
   * - DR3
     - A bench source written as sinking ibias pulls the diode below ground and turns
       every mirror off.
     - major
     - Every bench sources 10 uA from a supply of its own into ibias. The supply current is
       read at vdd alone.
     - ``pll`` lock at every corner and idd_ma; ``cp``, ``buffer`` and ``cal`` benches
   * - DR4
     - Clearing a trim bit when vcap is high truncates, so the residual is up to one LSB and
       always of one sign. Comparing with vctrl after precharging from dum adds the
       buffer's follower error.
     - major
     - A half-LSB down unit conducts into vcap during the window, so the search rounds.
       Ccal is precharged from dum and compared with dum. cal_ctrl flags a final code of 0 or
       31 on rail.
     - ``cal`` rows mismatch_pct and mismatch_stretch; the ``logic`` bench checks the
       rounded code and rail for imbalances of -20 to +20 LSB in 0.1 LSB steps and beyond
       (row logic_failures); planted fault ``cal_half_unit_off``
   * - DR5
     - A PFD that is not held in reset pumps vctrl to the rail before rstn rises. The ring then
       runs near 430 MHz at ff_hot, beyond what the divider was checked for.
     - major
     - rst clears both PFD flip-flops and discharges both filter capacitors. The divider must
       divide at the VCO's top frequency at every corner.
     - ``pll`` starts from en released onto the discharged filter; project row
       ``vco_divides_at_fmax`` on every corner
   * - DR6
     - With a wait of 160 cycles, ready came too late in a 20 us run to measure frequency and
       offset after calibration.
     - major
     - LOCK_WAIT = 128, ready at 16.2 us, rstn released at 0.1 us, run of 20 us. Since the lock
       flag starts the search, LOCK_WAIT is only a time-out, en is released at 0.1 us, and the run
       keeps 24 reference cycles after ready.
     - ``pll`` freq_error_pct and spo_ps after ready
   * - DR7
     - At an end code the mismatch part of the ripple is small against the common switching
       part, so a model with no mismatch term would still agree within 3 dB.
     - major
     - The ripple run measures both end codes at reltol 1e-6 and the model is compared on
       their phasor difference too.
     - ``model`` row ripple_agreement at code 0 and project row ``ripple_difference`` on the
       phasor difference
   * - DR8
     - hold changing on the rising reference edge cuts a PFD pulse, and cal falling as the
       comparator fires adds a one-sided error.
     - minor
     - cal_ctrl changes its outputs on the falling reference edge. cmp_clk rises half a cycle
       after cal falls. Every bridge delay is set. lock alone may also fall asynchronously, when
       the reference is lost, and it gates no pump signal.
     - ``pll`` spo_ps after release; the ``logic`` bench checks the edge of every output and
       cmp_clk half a cycle after cal falls
   * - DR9
     - The end-code loop cannot be reached through the top's ports.
     - minor
     - The ripple run builds the pump path from pfd, cp_core and loop_filter with the trim
       tied.
     - ``model`` bench's ripple run at codes 0 and 31
   * - DR10
     - One inverter chain cannot hold a reset pulse of 0.6 to 1.2 ns over corners.
     - minor
     - The reset pulse must be at least 1.5 times the pump switches' turn-on and within 0.5
       to 1.5 ns at every corner.
     - ``pfd`` bench, project row ``pfd_reset`` on every corner; ``pll`` spo_ps
   * - DR11
     - C1 = 120 pF with C2 = 7.5 pF puts the pole 17 times the zero.
     - minor
     - C2 = 8 pF.
     - ``loop_filter`` netlist; ``model`` pm_deg from the filter as built; planted fault
       ``filter_short_zero_resistor``
   * - SR1
     - The V-to-I is referred to ground while the starved stages swing to vdd, so the
       frequency at a fixed control falls about as 1/vdd. A slow cold die at 1.98 V, or a
       fast hot die at 1.62 V, can put V96 outside 0.6 to 1.1 V while the three corners,
       which pair slow with 1.62 V and fast with 1.98 V, all pass.
     - major
     - The VCO bench also runs each corner at both supply ends.
     - project row ``vco_v96_supply`` (vco.v96_v at vdd 1.62 and 1.98 V on every corner)
   * - FC1
     - The ``pll`` bench took 40 to 46 CPU-minutes a corner and the whole sign-off about
       170 CPU-minutes and 46 minutes on 8 cores, so a 2-core machine would come near the
       120-minute limit once the extracted core is added. The ring also started from its
       metastable point, so its start depended on round-off.
     - major
     - The ring gets a defined start (``.ic`` on one stage) in every bench that runs it. The
       simulator options of ``pll`` are chosen against a tight run at tt. The extracted core
       is simulated with its parallel fingers merged into one device each, all of Magic's
       capacitance kept.
     - CPU time of every bench, printed by ``.ci/run``; ``make pll-accuracy``
   * - FC2
     - After ready the divider's phase wandered 33 to 43 ps rms from one reference cycle to
       the next although nothing in the run is noisy. This is the integrator's timing error,
       and it alone made the freq_error_pct figure.
     - major
     - ``pll_post`` prints the spread and standard error of spo_ps and the cycle-to-cycle
       phase step beside the figures, and the accuracy proof compares them with a tight run.
     - ``pll`` figures spo_spread_ps, spo_stderr_ps and phase_step_rms_ps; ``make
       pll-accuracy``
   * - FC3
     - 3 of 24 seeded ``cal`` runs at ss_cold left 8.7 to 10.7 mV between vcap and dum after
       precharge. The lvt transmission gate had about 25 kOhm at vcal 0.85 V, -40 C, so it
       and Ccal made a 28 ns time constant against the 83 ns precharge cycle.
     - major
     - The precharge gate is 4 um (NMOS) and 8 um (PMOS).
     - project row ``precharge_ss_cold`` over 8 seeds and 3 vcal
   * - FC4
     - No row held the comparator's offset, although the search's rounding depends on it.
     - minor
     - A ``cmp_offset`` bench ramps the input difference in 1 mV steps at common modes 0.6,
       0.85 and 1.1 V.
     - project row ``cmp_offset`` (at most 8 mV, 0.1 LSB on Ccal) over 8 seeds on every corner
   * - FC5
     - No run showed that the pump's bias and the ring start from a supply ramp.
     - minor
     - Start-up benches ramp every supply from 0 in 1 us.
     - project rows ``startup_icp`` (Icp within 10 % of 50 uA) and ``startup_ring`` (ring
       running at control 0 V) 2 us after the ramp, on every corner
   * - FC6
     - The worst residual after the trim sat at vctrl 0.6 V at ss_cold (-0.70 uA), where the
       down source runs short of compliance, and the 1 % stretch row was missed there.
     - minor
     - The layout keeps the down source's drain and cascode nodes short (53 fF and 13 fF
       extracted in that release). The ``cal`` bench holds its first step, from vcal down to 0.6 V,
       for 200 ns, because the reading 60 to 100 ns after that step had not settled.
     - ``cal`` rows mismatch_pct and mismatch_stretch on the extracted core. The 1.71 % worst
       and the stretch misses of that release came from windows that ran into the vctrl
       ramps (RV1).
   * - RV1
     - The ``cal`` bench read each 40 ns window up to the midpoint of the next vctrl ramp, so
       every reading carried part of the instrument's charging current, +(1.1 V - vcal)·C/80 ns
       in the last one, 1.2 % of Icp at vcal 0.6 V.
     - serious
     - Windows end 5 ns before each ramp, and each 0.1 V step is held 200 ns and read from
       150 ns, after the mirror gates recover from the step.
     - ``make cal-windows``: one code read at vcal 0.6 and 1.1 V, the readings within 20 nA
       (0.2 nA with device bypass off, 9 and 32 nA with it on as in CI); ``cal`` figure
       window_shift_na; rows mismatch_pct and mismatch_stretch over 72 runs
   * - RV2
     - The drivers' turn-off followed the supply. On the ss, -40 C die the pump's net switching
       charge moved from about +2 fC at 1.62 V to -3.4 fC at 1.98 V, near 50 ps of offset at a
       corner where CI never ran the loop.
     - serious
     - Every leg gate has a strong edge both ways, and interlocks make each out leg turn off
       only once its dum leg conducts. cp_core is redrawn.
     - ``charge`` bench (a pfd-driven pair at V96 on the extracted core), project row
       ``switching_charge`` at most 1.5 fC on every process corner at 1.62 and 1.98 V;
       ``make crossed-loop`` at ss -40 C 1.98 V and ff 85 C 1.62 V
   * - RV3
     - The jitter estimate referred only ni to the control input, while nb carries about
       five times its noise referred to vctrl at 1 MHz, and the ring's part integrated a
       trip-point .noise that a switching stage does not collect.
     - serious
     - Both bias nodes and their cross-spectrum enter, each weighted by its own frequency
       sensitivity. The ring's part comes from the impulse sensitivity function and the
       devices' .noise over the cycle.
     - ``model`` row jitter_ps; ``make jitter-check`` against a seeded transient-noise run of
       the VCO at tt
   * - RV4
     - The ripple run sat at the model's phase offset and took the residual net charge's
       ripple out with the filter's impedance, a correction larger than the answer at ss_cold,
       code 31.
     - major
     - A short run at the model's offset gives the balancing offset from the measured advance
       gain, a second short run refines it, and a third run at the null of the two reads the
       ripple. The net charge is read from both filter plates, and what correction remains is
       printed.
     - ``model`` rows ripple_agreement and ``ripple_difference`` on the balanced runs; project
       rows ``ripple_residual`` (the residual correction, at most 0.3 dB) and
       ``spur_trimmed_agreement`` (the searched code's transistor spur within 3 dB of the
       model's); ``make ripple-accuracy`` at tt
   * - RV5
     - The margin used the DC Icp, not the measured advance gains. Eight seeds under-sampled the
       comparator's offset row. The trimmed mismatch's drift over temperature was not
       reported. Size comments disagreed with the drawn fingers. The filter's bottom-plate
       parasitic sat on the wrong node, the top had no wire on vcap, dum or vctrl to the VCO,
       and up and dn were loaded twice.
     - minor
     - Each is mended where it stands.
     - ``model`` and ``margin`` print pm_advance_deg and pm_icp_deg and judge the lower;
       ``cmp_offset`` over 16 seeds; ``drift`` bench, reported row ``mismatch_drift``; the
       layout script reads its sizes from the netlist
   * - PR2
     - The model-moving fault reran the whole model bench, ripple runs and all, at every
       corner, and more ripple runs would take the sign-off past its CPU budget.
     - serious
     - The locked rows name the ``model`` bench for spur, margin, jitter and ripple, so it keeps
       them. A short ``margin`` bench gives the same margin, and the planted filter fault is
       aimed at its project row.
     - project row ``margin_pm``; planted fault ``filter_short_zero_resistor``; CPU time printed
       by ``.ci/run``
   * - PR5
     - The switching-charge budget of +-1.5 fC was already missed by the drawn core (+2.13 fC
       at ss_cold) and no step redrew it.
     - major
     - One measurement (the pfd-driven pair at V96 on the extracted core), the drivers
       rebalanced and cp_core redrawn.
     - as RV2
   * - PR6
     - A residual of 0.01 fC leaves about 0.4 uV of ripple, up to half of it at the trimmed
       code. A 24-cycle tail after ready raises the offset's standard error at ss_cold. The
       VCO has about 5 fF a ring node of headroom before V96 passes 1.05 V at ss_cold, and r5
       alone carries the output buffer's input.
     - minor
     - The residual correction is printed and held under 0.3 dB. The pll run keeps 40
       reference cycles after ready. The drawn VCO holds each ring node to 3 fF of extracted
       capacitance and the five to 10 % of their mean, and r1 to r4 each drive a copy of the
       buffer's first stage.
     - project rows ``ripple_residual`` and ``spo_stderr`` (at most 5 ps); ``pll`` spo_cycles;
       ``signoff/vco.toml`` rows ``ring_wire``, ``ring_balance`` and ``v96`` on the extraction,
       and ``vco_v96_supply`` on it at both supply ends
   * - PR3
     - At ss_cold the loop is within 0.05 % at 6.84 us and the 32nd quiet cycle comes 1.0 to
       1.6 us later, so ready comes at 13.3 to 14.0 us. A flag before the 0.05 % point would
       start the search on a loop that has not locked.
     - major
     - Ready within 14 us of en. The flag's delay after the 0.05 % point is printed and must
       never be negative.
     - project rows ``lock_flag_delay`` and ``ready_after_en`` (``pll``, every corner)
   * - PR4
     - With the loop locked the reference stops. dn stays high, vctrl falls to 0 V in about
       2.5 us and clk_out drops to 29 to 48 MHz, but ready stays high and nothing tells the
       microcontroller.
     - major
     - A lock flag that falls when two delayed div edges pass with no ref edge.
     - project row ``lock_fall`` (``pll`` stops the reference 24 periods after ready, every
       corner); the logic testbench's ``lock_loss`` and ``lock_return`` checks
   * - RV6
     - The sign-off's benches took 272 CPU-minutes, about 145 minutes on a 2-core machine, over
       CI's 120. In the pll run the loop sat locked from 4.4 to 6.9 us until LOCK_WAIT ended at
       10.73 us.
     - serious
     - The lock flag starts the search. SETTLE is 12 cycles after a tight run at ss_cold. The
       reference stops 40 cycles after ready and the run four periods later, so each corner's
       run ends with its own ready. A 24-cycle tail left the offset's standard error at 5.67 ps
       at ss_cold.
     - CPU time printed by ``.ci/run`` against the budget; ``ci_time`` in ``signoff/pending``
       while it is missed; the tight run in the note on the pll bench's accuracy
   * - RV7
     - The loop sat at +15.8 to +17.1 ps at the three corners and at +30.8 ps in a tight run on
       the ss, -40 C die at 1.98 V, while the pfd-driven pair's net charge put the balance within
       a few ps of zero. The pair run did not predict the loop.
     - major
     - Runs that change one thing at a time find what else sets the offset.
     - the note on the loop offset; ``spo_ps`` and its standard error at every corner; a tight
       crossed run in the note on the crossed corners
   * - RV8
     - For coincident ref and div, up rose 10.8 to 17.9 ps after dn at every corner and supply
       end, because up drove 20 um of driver gate in cp_core and dn 14 um. 3 um more gate on dn
       balanced the skew but raised the pair's charge at 1.62 V over 1.5 fC.
     - major
     - dn's first inverter in cp_core loads dn like up, and the drivers' charge is balanced with
       it.
     - project rows ``pfd_skew`` (``charge``, at most 5 ps at 1.62 and 1.98 V, every corner) and
       ``switching_charge``
   * - M1
     - A counter clocked by div and cleared by ref trips in lock, because div edges fall on either
       side of the ref edges from cycle to cycle, so lock would fall in most tails.
     - serious
     - The loss counter is clocked by div_late, div delayed by the lock detector's tau (2 to
       5 ns), and a ref edge always comes before its div_late edge in lock.
     - the logic testbench's ``lock_held`` check (div alternating +-20 ps about ref for 200
       cycles); project rows ``lock_held`` and ``lock_fall`` (``pll``); project rows ``pfd_tau``
       and ``pfd_slip`` (``pfd``)
   * - M2
     - The budget table used stale rates, so a 1500 CPU-s pll run bought 9.2 to 9.5 us while
       ready alone came at 11 to 14 us, and a whole-loop run of another mode sat in CI outside
       the budget.
     - serious
     - The budget from measured rates, 210 CPU-minutes in all. Whole-loop runs of other modes,
       crossed corners and tight tolerances are make targets.
     - as RV6
   * - RV9
     - The documents let lock mark a clock within 0.05 %, the trim hold over temperature and
       supply, en rise with vdd and the ibias pin idle with en low, and gave unconverged offsets.
     - major
     - Documents corrected.
     - README, datasheet
