Design review
=============

The plan was reviewed before any circuit was sized, and each change of the
plan since then has been reviewed the same way: by a reviewer who gets only the
specification and the plan, works failing cases in numbers and reports only
faults that can be shown. This table keeps every finding, its fix and the test
or run that covers it. "Pending" means that the covering part is not built yet;
each such part stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocking
     - At ff_hot, alpha and beta near 0.2 with 5 to 15 ns node poles and the
       DAC half a period late: a wake into 50 mV cycles 31, 7, 31 and never
       locks.
     - alpha = beta = 0.08 at typical (C1 = 6 pF, C2 = 1.5 pF), anti-windup
       pulse on int_rst after four cycles of ovr.
     - Loop study (``model/loop_study.py``, run by ``tests/test_loop_study.py``)
       with the measured int2 settling (35 ns pole) at every corner, wakes
       from -100 to +100 mV with a 20 mVpp tone at four phases. Channel bench
       at ff_hot (rows convert, wake_settle). Wakes at +100 mV at ss_cold and
       -100 mV at ff_hot on transistors (rows wake_pos_* and wake_neg_*).
   * - R2
     - serious
     - The raw code always visits codes more than one step from its mean, so a
       settle test or capture window on the raw code never ends.
     - Settling and capture are judged on 16-cycle means.
     - ``benches/settle.py`` with ``tests/test_settle.py`` (a 21.7-mean
       dither settles, a drifting code never does). Channel bench at every
       corner.
   * - R3
     - minor
     - The floating R_Z1-C1 branch carries Iu per code, not 2 Iu, so the
       proportional step was half the planned one.
     - The step is Iu R_Z1 gm2 R_Z2.
     - ``benches/int2_step.sp`` measures it on the schematic: 48.1 mV at tt,
       42.9 to 49.7 mV over corners. The loop study uses 50 mV and locks from
       25 to 100 mV.
   * - R4
     - blocking
     - pd gave no value to several registers, so outputs were unknown after
       reset, and a supply ramp with pd low never reset the logic.
     - ``rst_n`` joins pd, and every register has a reset value.
     - ``tests/loopctl_tb.sv`` checks that no output is unknown in reset.
       Row ``logic_reset``: bench ``logic`` runs ``benches/reset_tb.sv`` in
       Icarus from power-up with every register unknown, through rst_n, pd
       high and pd in a conversion (0 unknown bits). A whole-channel run with
       pd low from the start was not made.
   * - R5
     - serious
     - In power-down the start-up device sees the zero-current state and
       conducts about 2.9 uA at ff_hot.
     - pd disables the start-up device.
     - ``powerdown`` bench at every corner (0.28 uA at ff_hot); ``bias_start``
       at every corner.
   * - R6
     - serious
     - With a narrow span the code pins at 31 and an OUT-ACC that integrates
       raw decisions parts from c for good.
     - OUT-ACC steps by the change of c and holds while c is saturated; the
       span was widened (now further, see C1 below).
     - ``tests/loopctl_tb.sv`` holds the code at 31 for 60 cycles and checks
       out_acc against c in every cycle. Row ``logic_bench``: a 120 mV
       pulse on 40 mV in the model holds OUT-ACC while the code sits at 31,
       and the code and OUT-ACC come back within one step 4.2 us after it.
   * - R7
     - serious
     - A static-code .noise run linearises int1 and int2 at the rails.
     - The noise bench holds int_rst high and takes the noise current through
       a short of int1.
     - ``benches/noise.sp`` prints the operating voltages of int1p, int1n and
       int2 beside its figure.
   * - R8
     - serious
     - The DAC carries 2.7 uA net at 40 mV, so noise on its gate line reaches
       the input unchopped.
     - R1 = 30 kOhm, a gate-line low-pass below 200 Hz bypassed by dac_fast,
       and a noise bench that includes the bias block.
     - The low-pass could not be built, because the thin-oxide units leak
       through their gates (``doc/notes/idac.rst``). The bias core now runs at
       1.5 uA a branch with degenerated mirrors, and the DAC master is six
       units. The noise bench includes the bias block and the DAC reference
       and prints the unchopped part apart: 4.2 uVrms at tt, 4.9 at ss_hot.
   * - R9
     - serious
     - A narrow long unit gives 1.17 % sigma at ss_cold.
     - Units of 2.1 by 17 um, each its own instance.
     - ``dac_units`` at ss_cold with 10 samples in the sign-off: 0.39 %
       mean on the schematic. Row ``dac_mismatch`` in
       ``signoff/idac_array.toml``: 0.37 % on the extracted array.
   * - R10
     - serious
     - The CI time estimate counted a third of the CPU time.
     - Short benches, faults on short benches.
     - CPU time of each bench from the sign-off logs in ``doc/cpu_time.rst``:
       47 CPU-minutes, 11 minutes of wall time on 8 cores. The channel deck
       takes 8 to 11 minutes a corner (9.6 at ss_cold) at reltol 1e-3.

Review of the first-cut changes
-------------------------------

The first transistor cut changed the plan in six ways:

C1
   The DAC step is 10.0 mV at 27 C (Iu = 333 nA with R1 = 30 kOhm), so a
   110 mV input stays three codes inside each end at 0 C.
C2
   gm1 runs its follower at 1.0 uA and its common-mode sources at 1.0 uA a
   side, so M2 and M3 carry 6.2 uA and I1 7.2 uA.
C3
   gm2 is about 0.92 uS, so the proportional step stays near 50 mV.
C4
   dac_fast stays high until 192 cycles after pd falls.
C5
   Capture waits for the 16-cycle mean to stay in a 2-code window, then takes
   the cycle in which c equals the rounded mean.
C6
   A channel run at 0 mV with mismatch shows that the choppers work.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - If the capture window runs through the 64-cycle wait, it fills while c
       is held at 16 and captures code 16 against a mean of 19.5 (35 mV
       residual).
     - The block means start when tracking starts, and an anti-windup pulse
       restarts the window. Capture needs the first block mean and four more
       in the window.
     - ``tests/loopctl_tb.sv``: no capture before cycle 144 after pd falls,
       and the captured code is within one of the dither's mean.
   * - D2
     - serious
     - "Well below" has no number, and one seed draws one gm1 offset, so a
       working chopper fails a tenfold test for 38 % of seeds.
     - The limit is at most a tenth of the unchopped offset or 0.3 mV,
       whichever is larger, over at least 1024 cycles, with the unchopped
       offset from gm1 alone in each chop phase.
     - Row ``offset`` in ``signoff/copdds.toml``: 0 mV with two mismatch
       samples at each corner, limit 0.3 mV. The mean is taken over the last
       160 cycles of a 38 us run, whose resolution (0.0625 mV) is 4.8 times
       finer than the limit; 1024 cycles would make each run about three
       times longer. Not met: -1.0 to +0.25 mV, and one run stopped
       (``doc/offset.rst``, pending).
   * - D3
     - minor
     - C6 as written adds about 80 CPU-minutes.
     - Take the unchopped offset from the short gm1 run.
     - Row ``offset``; CPU times in ``doc/cpu_time.rst``.
   * - D4
     - minor
     - The code's in-band quantisation noise is 0.6 to 2.4 uVrms with the
       larger step, not under 1 uVrms.
     - Carry the term in the SNDR budget at each corner.
     - Bench ``model``: the code's quantisation noise is part of every
       SNDR record, which meets 55 dB at every corner.
   * - D5
     - minor
     - The locked convert_tt row still describes the step as 7.10 mV; 40 mV
       decodes as 33.5 mV at 85 C with the PTAT step of 11.93 mV.
     - The limits are unchanged; the datasheet gives the new step.
     - Channel bench at ss_hot and ff_hot (row convert).

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - S1
     - A slow DAC gate-line filter can freeze a wrong unit current at wake-up,
       and a 46 us run takes the wrong code as final.
     - The filter could not be made slow (gate leakage of the units); it now
       settles in about a microsecond, and dac_fast stays high to cycle 192
       all the same.
     - Channel bench (the gate line has no slow term left). The model
       leaves the gate-line filter out, so its runs start with the line
       settled, and its decoded input agrees with the transistors within
       0.4 mV (row ``model_agree``).
   * - S2
     - At 0 C a 100 mV input needs a mean code of 30.98, leaving no room to
       modulate.
     - C1: the DAC step is 10.0 mV at 27 C.
     - ``tests/test_loop_study.py`` shows the old step running off the end
       at 100 mV at ss_cold and the new one locking. Channel runs at +100 mV
       at ss_cold and -100 mV at ff_hot (rows wake_pos_* and wake_neg_*).
   * - S3
     - Capture of the raw code can store a code two steps from the mean.
     - C5: capture in the cycle where c equals the rounded mean.
     - ``tests/loopctl_tb.sv``; check ``wake_capture_offset`` of bench
       ``logic`` (offset_code equals the rounded block mean); the residual
       offset after capture from bench ``model`` on the datasheet.
   * - S4
     - No run puts mismatch into the channel, so a dead chopper passes.
     - C6 with the limit of D2.
     - Row ``offset`` (see D2): the two samples decode 0 mV about 1 mV
       apart at every corner, so mismatch does reach the output.

Review of the first landing
---------------------------

A review read every cell and bench of the first landing, reran the noise
bench at ss_cold and ff_hot with the operating point of every device, and ran
the channel deck at four cases outside the configuration. Figures below are
from the schematic (the DAC unit array from its extracted layout), each from
the bench named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - blocking
     - Three of four channel runs away from the tuned case stopped with
       "Timestep too small": +95 mV at ff_hot (17.5 us), 0 mV at tt with
       mismatch sample 1 (29.8 us) and a third case.
     - The deck runs at reltol 1e-4 with the KLU solver. Every stop fell on
       the step in which the clock crossed half of vdd_d, with Newton
       iterations failing down to the minimum step (channel note). reltol
       1e-4 alone made the stops rarer but did not end them: one of the
       eight offset runs (ss_cold, mismatch sample 2, 36.18 us) stopped the
       same way, and it stopped there again in a copy of it. With KLU that
       copy ran its whole 38 us (and decoded the same -0.75 mV as the other
       corners' sample 2), as did a probed copy at tt that had stopped at
       12.2 us. The device or node is not named.
     - Every channel run of the configuration: in the clean-clone sign-off
       of commit 3dd457a all four channel, both wake and all eight offset
       runs reached their end. The repeated cases are listed in the channel
       note.
   * - F2
     - serious
     - int2's cascoded mirror in triode at ff_hot: mirror margin -45 mV,
       cascode -80 mV, output conductance 32 nS.
     - Cascode gate from a self-cascode pair on 50 nA, mirror gate driven by
       a source follower, pair 2/2 um, degeneration 483 um. Margins 20 to
       43 mV (mirror) and 23 mV or more (cascode) at 0.33 and 0.57 V.
     - ``int2_step`` at four corners (``*_margin_mv``, step 44.9 to 48.8 mV,
       gm2 0.69 to 1.27 uS).
   * - F3
     - serious
     - gm1's common-mode loop sat near the end of a 0.8 uA range, and with
       the real DAC in place of ideal sources its margin was 48 degrees.
     - The regulated sources carry the whole common-mode current (0.67 to
       1.22 uA), short CMFB mirrors, 40 fF feed-forward capacitors, and the
       shared mirror resistor resized. Margin 94 to 100 degrees, range 0.42
       to 0.71 uA each way.
     - ``gm1_loops`` with the real bias and DAC at the 40 mV code
       (``cm_pm_deg``, ``cm_range_*``, ``int1_cm_err_mv``); the channel
       bench prints ``int1_cm_err_mv`` and ``cm_reg_ua``.
   * - F4
     - serious
     - The follower margin was taken with Y shorted to ground by 1 F, on one
       side at zero input.
     - Tian's probe on the line from Y to M2's gate, real bias and DAC, at
       0 and +-110 mV on both sides. Worst margin 69.9 degrees (ss_cold).
     - ``gm1_loops`` (``fvf_pm_deg`` and six named cases).
   * - F5
     - serious
     - M2's drain sat 43 mV above int1 at ss_cold and 27 mV below at ff_hot,
       so M3 copied M2 at -2.0 to +0.9 %.
     - The cascode gate comes from a replica diode whose source sits on
       vcm1, with the cascode drawn in fingers of the replica's width. M2's
       drain is now within 4 mV of int1 at every corner.
     - ``gm1_loops`` (``m2_drain_cm_*_mv``), ``gm1_gain``
       (``m2_drain_int1_mv``).
   * - F6
     - serious
     - The DAC master's cascodes were in triode at ff_hot (Vds 90 mV against
       Vdsat 156 mV).
     - An NMOS follower from the master gate sets the cascode gate, so it
       tracks the sources' Vsg; cascodes 8/1 um. Margin 71 to 144 mV.
     - ``dac_units`` at every corner (``casc_margin_mv``, ``unit_ratio``
       0.9967 to 0.9993).
   * - F7
     - serious
     - The chopper phases overlapped on one edge and all opened on the other.
     - Non-overlapping phases from a cross-coupled NOR pair on vdd_d: break
       before make at the input, make before break at the output, where the
       M3 and common-mode currents need a path. Gap 104 to 245 ps, overlap
       118 to 262 ps on both edges.
     - ``gm1_chop`` (``in_gap_*_ps``, ``out_overlap_*_ps``,
       ``chop_loss_pct`` 4.2 to 6.7 %); row ``offset``, which is not met
       (``doc/offset.rst``).
   * - F8
     - serious
     - A DAC unit's cascode drain floated for one inverter delay when sel
       fell (155 mV rise at tt).
     - A cross-coupled NOR pair for each unit keeps one switch on until the
       other has turned on. The rise is 6.5 to 24 mV.
     - ``dac_units`` (``x_float_mv``) at every corner. ``dac_edges`` gives
       the charge that the two edges of a pulse leave on the wrong side:
       6 to 142 ps of pulse length, 0.01 to 0.22 mV of offset (DAC note).
   * - F9
     - serious
     - The noise estimate left out int2 and the comparator, and counted the
       CMFB amplifier and gm1's bias legs as chopped.
     - Every gm1 device is classed by where it sits; int2 is referred
       through the gain to int1 and the comparator through both integrators
       (a bound of 2 mVrms a decision, which .noise cannot give). 7.21 to
       8.38 uVrms, of which int2 is 0.5 to 1.2 uVrms.
     - ``noise`` at four corners; ``tests/test_noise_classes.py`` checks
       that every gm1 device is in exactly one class.
   * - F10
     - minor
     - Comments and notes that no longer held (xsoa's drop, xncb's level,
       the bias note's mirror length, I1 and R1 in the notes).
     - Restated from the runs at the corners.
     - ``gm1_chop``, ``gm1_gain``, ``bias_start``, ``int2_step``,
       ``comp_speed`` at four corners.
   * - F11
     - minor
     - Two netlist conventions and several bench layouts.
     - Every cell uses x-instances with ``;`` comments and no default
       parameters; every bench follows one skeleton.
     - ``comp_speed`` and ``int2_step`` gave the same figures at tt before
       and after the conversion alone.

Found while closing the offset row
----------------------------------

This fault was found by the project's own runs, not by a reviewer. The fix that was tried
added a device to each side of gm1 and changed no line of the plan; it was not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - serious
     - In the closed loop int1 holds int2's input offset (+8.5 and -11.8 mV
       at tt in the two mismatch samples), and M3's output conductance
       (1.8 uS each side at 6 uA, gm/gds about 40) puts about 1 MOhm across
       int1: 214 to 258 uV of input offset per 10 mV on int1 over the
       corners. The DAC alone, held the same way (operating
       points of a copy), moved 0.005 nA for 20 mV.
     - Not fixed. A cascode on each M3 (attempt 1 of the offset row, offset
       note) cut the leak to 19 to 36 uV per 10 mV, but the offset row got
       worse in both samples (-0.25 to -2.0 mV) and 40 mV decoded as
       29.4 mV at ff_hot, below the row's 30 mV, so it was taken out. The
       leak explains at most 0.35 mV of the offset; probed copies of the
       offset deck show a second leak, in the DAC's switching, of 1.2 to
       2.3 nA per mV of int1 (offset note). Neither is fixed.
     - ``gm1_gain`` (``int1_leak_uv_per_10mv``) at four corners; row
       ``offset``, which is not met.

Review of the model and sign-off runtime plan
---------------------------------------------

The plan's sections on the model and on the sign-off's runtime were reviewed
before they were built, and five faults came back. Two more were found by
running the landed channel at cases the project had not run.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - blocking
     - The gm1 benches take an ideal 1 uA reference and ideal DAC currents,
       so the model's step at ss_cold would be 8.70 mV and 40 mV would
       decode as 45.99 mV against the transistors' 45.08 mV before any
       other error. The DAC's switching error in the loop, int2's offset and
       gm1's leak across int1 were missing.
     - The model's gm1 runs are fed by the bias block and loaded by the real
       DAC at the case's code. The switching error is measured with every
       unit changing side in the DWA pattern into int1 through R_Z1. int2's
       offset and gm1's leak across int1 are model parameters.
     - ``model/characterise.py`` in the ``channel`` and ``model`` benches;
       row ``model_agree`` (``channel.dc_agree_mv``) at every corner.
   * - M2
     - serious
     - At decimation 512 the band edge is the output's Nyquist frequency,
       where the CIC is 11.8 dB down. Summing the decimated bins reads 2.6 dB
       too little white noise, so a channel at 54.7 dB would read 57.3 dB.
     - Every in-band bin is referred to the input through the CIC's response
       before noise is summed.
     - ``tests/test_spectrum.py``: a synthetic stream with a known tone and
       white noise is read within 0.3 dB, and the uncorrected sum misses it.
   * - M3
     - blocking
     - The runtime table added to 261 to 276 CPU-minutes, which a machine
       with 2 cores cannot finish inside CI's 120 minutes.
     - dac_fast falls after 112 cycles (the gate line settled at ss_cold),
       each long run ends with its row's window, the unit mismatch is a DC
       solve, and the model's records run in Verilator. The looser
       tolerance was tried and not taken: at reltol 1e-3 with KLU the
       channel at tt stopped at 17.385 us (channel note).
     - ``doc/cpu_time.rst``, from the sign-off logs of one clean-clone
       ``make test``; item ``ci_runtime`` while the budget is missed.
   * - M4
     - blocking
     - The lock judged model agreement on a bench that the plan did not
       have, and a separate agreement bench would repeat four transistor
       runs.
     - The row reads ``channel.dc_agree_mv``; the channel bench runs the
       model at its own corner after its transistor run.
     - ``signoff run`` reads the row from the channel bench.
   * - M5
     - minor
     - A full scale set by the DAC span drives the input past +-100 mV and
       past gm1's characterised curve, so the dynamic range reads high.
     - Full scale is 120 mVpp on 40 mV.
     - The ``model`` bench prints ``dr_fullscale_mvpp`` beside ``dr_db``.
   * - M6
     - serious
     - The logic's wake counter stops at dac_fast's release, so a release at
       or before the 64-cycle wait leaves the loop without tracking for good.
     - dac_fast falls after 112 cycles, 48 after the wait.
     - ``tests/loopctl_tb.sv`` checks the wait and the release.
   * - M7
     - serious
     - Two further fixed-seed mismatch draws at tt decoded 0 mV as -0.86
       and -1.64 mV, outside the project's two samples (+0.25 and
       -0.75 mV), so two samples do not bound the offset's spread.
     - None yet; the offset row is not met and its spread is not known.
       The pending list and the datasheet give the samples and say so.
     - Row ``offset`` (two samples at tt); ``make offset`` and
       ``make sweep`` for more corners and samples.
   * - M8
     - serious
     - The block benches that gave gm1's gain and chopping loss took ideal
       references, while the bias block gives gm1 about 0.8 of nominal at
       ss_cold and 1.4 at ff_hot; at ff_hot and +95 mV the channel decodes
       74.8 mV against 79.6 mV from the DAC step alone.
     - The model's gm1 runs are fed by the bias block and loaded by the
       real DAC (as M1). The older benches stay for their own figures.
     - ``model/characterise.py``; row ``model_agree`` at ff_hot.

Found while building the model
------------------------------

These faults were found by the project's own runs of the model, not by a
reviewer. The fix of S1 changes a size in the DAC's steering and no line of
the plan. The fix of S2 changes the plan's C1, R_Z1 and gm2, and was reviewed
as below.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - blocking
     - At ss_hot the model read 52.7 dB SNDR against 55 dB. gm1's M3 output
       conductance and the charge that the DAC's steering edges move with
       int1's voltage put 1.31 uS across int1 (1/R_Z1 is 4.5 uS), so the
       first integrator was lossy in band and the loop left deterministic
       harmonics of the tone (52.5 dB with no noise at all).
     - Steering switches 0.22 um wide in place of 1 um: the DAC's slope fell
       from -1.17 to -0.20 nA/mV at ss_hot and from -2.18 to -0.58 nA/mV at
       ff_hot. gm1's leak is unchanged, so the margin at ss_hot is small.
     - Row ``sndr`` (bench ``model``) at every corner; the channel rows on
       transistors with the new switches; the model note's table of
       sensitivities.
   * - S2
     - serious
     - With int2's output conductance and the static noise gain in the model,
       ss_hot read 54.87 dB, because the leak across int1 acts in band.
     - C1 12 pF, R_Z1 100 kOhm, int2 doubled.
     - Rows ``sndr`` and ``int2_go``.

Review of the loop filter scaling
---------------------------------

The change of S2 (C1 doubled, R_Z1 halved, int2's transconductance doubled
with its core, so that alpha, beta and the proportional step stay) was
reviewed against the specification and the plan before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - minor
     - C1 as one cap_cmim of 89.4 by 89.4 um exceeds the kit's largest MIM
       plate (75 by 75 um), so it simulates but cannot be drawn.
     - C1 is two plates of 63.2 by 63.2 um in parallel (``xc1a``,
       ``xc1b``), 12.00 pF at tt.
     - The model's characterisation reads both plates; DRC once gm1 is drawn
       (not drawn yet).
   * - L2
     - serious
     - The scaling does not touch the offset. The leak still turns int2's
       offset, held on int1, into input offset at gm1's leak over gm1 (0.026
       at tt), and the larger mirror cuts int2's offset only by the square
       root of two.
     - None in this change, which is an SNDR measure. The offset row stays
       unmet and pending.
     - Row ``offset`` (two samples at tt), ``make offset``, ``make
       int2_offset``.
   * - L3
     - minor
     - int2's noise referred to the input grows by about the square root of
       two (int1's impedance halves, int2's own noise falls by that root),
       about 8.5 uVrms in all at ss_hot against the row's 9.
     - None needed.
     - Row ``noise_ap`` at every corner.
