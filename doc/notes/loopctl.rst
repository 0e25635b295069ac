Loop logic
==========

``rtl/loopctl.sv`` holds the feedback accumulator, the DWA pointer, the
chopper divider, the wake sequence with the anti-windup pulse, and OUT-ACC
with the offset capture. Every register is clocked on the falling edge and
reset while rst_n is low or the synchronised pd is high.
``tests/loopctl_tb.sv`` checks it in Icarus, and bench ``logic`` checks it
closed around the channel model.

Parameters
----------

=============  =======  ====================================================
Parameter      Default  Meaning
=============  =======  ====================================================
WAIT_CYCLES    64       cycles with int_rst high after the synchroniser
FAST_CYCLES    112      cycle at which dac_fast falls
CAPTURE_LIMIT  512      tracking cycles after which the offset is captured
                        in any case
=============  =======  ====================================================

FAST_CYCLES must exceed WAIT_CYCLES. The wake counter stops at the dac_fast
release, so a release before the end of the wait leaves the code at 16 for
good. A release at the very end of the wait would still track, but it is
refused as well, so that the bypass always outlasts the wait. A bad pair
stops elaboration with ``loopctl: FAST_CYCLES must exceed WAIT_CYCLES`` in
Icarus, Verilator and Yosys ``read_slang``. Verilator reports it as the
warning USERFATAL, so the stop holds only while warnings stay fatal (no
``-Wno-fatal``).

Logic bench
-----------

``benches/logic_bench.py`` builds ``benches/logic_tb.sv`` with the channel
model in Verilator and runs it with the hand-made typical parameters of
``tests/cases/params_tt.txt``, 40 mV in and the model's noise on (seed 1).
It then runs ``benches/reset_tb.sv`` on loopctl alone in Icarus. It prints
``failures`` (the failed checks of both testbenches), ``reset_unknowns``
(output bits found x or z, each bit counted once a check) and
``cpu_bench_s``. It works in ``$SIGNOFF_DIR``, or in ``build/logic`` when
that is unset. You can run it beside the tuned case with ``--vin-mv`` and
``--pulse-mv``, and the pulse's sign picks the end that the code is driven
to.

The code that an input should settle to is the model's own mean over the 256
cycles before the pulse, because the typical step of the parameter file is
10.0 mV, not the 6.5 mV that a span of +-100 mV over 31 steps would give.
Edges are counted from the release of pd, so the 64-cycle wait ends at the
66th falling edge, after the two edges of the synchroniser.

======================  ======================================================
Check                   Passes when
======================  ======================================================
wake_wait               int_rst is high, cmp_en low and dac_fast high on the
                        65 edges after pd falls
wake_wait_end           int_rst falls and cmp_en rises at edge 66
wake_fast_release       dac_fast falls at edge FAST_CYCLES + 2, after the wait
wake_settle             the 16-cycle mean of the code stays within one code
                        of the settled mean from 20 us after pd falls
wake_capture            captured rises at the cycle predicted from the code
                        stream: 16-cycle blocks from the first tracking
                        cycle, the first block mean and four more within
                        2 codes, then the first code equal to the last block
                        mean rounded (or the 512th tracking cycle)
wake_capture_offset     offset_code equals that rounded block mean
wake_capture_out_acc    OUT-ACC is 128 at the capture edge
out_acc_after_capture   OUT-ACC equals 128 + code - offset_code on every
                        cycle, and its mean over 1024 cycles lies within one
                        code of 128 (half a code of rounding of the captured
                        code, and the scatter of one block mean)
dwa_balance             over the 4030 cycles from the first tracking cycle,
                        every unit's use count stays within one of every
                        other's, and as many units are selected as the code
pulse_ovr               during a 120 mV pulse of 256 cycles and the 512
                        cycles after it, ovr is high exactly after the
                        decisions that push past the end while int_rst is
                        low, and there are such pushes
pulse_int_rst           int_rst is high for the two cycles that start with
                        every fourth push in a row, and low otherwise
pulse_out_acc_hold      OUT-ACC holds while the code stays at the end and
                        otherwise steps with the code
pulse_recovery          the 16-cycle means of the code and of OUT-ACC are
                        back within one code of their means before the pulse
                        within 10 us after it ends
pd_reset                every output is at its reset value from the second
                        falling edge after pd rises in a conversion
rewake_*                the wait and capture checks after a second wake
======================  ======================================================

The reset test starts with every register and input unknown and counts the
output bits that are x or z in each check. Each check fails on an unknown bit
or on a known bit away from its reset value (code 16, sel 0, chop 0, int_rst
1, dac_fast 1, cmp_en 0, out_acc 128, offset_code 0, captured 0, ovr 0).

==========================  ===================================================
Check                       Samples
==========================  ===================================================
power_up_unknown            every output unknown before any reset
rst_n_low                   1 ns after rst_n falls and 16 cycles more, with
                            pd and cmp unknown
rst_n_released_pd_high      16 cycles after rst_n rises with pd high and cmp
                            unknown
conversion_before_pd        every cycle of a 400-cycle conversion, which must
                            capture
pd_mid_conversion           16 cycles from the second falling edge after pd
                            rises, with cmp unknown from pd's rise
conversion_before_rst_n     as conversion_before_pd
rst_n_mid_conversion        1 ns after rst_n falls in a conversion and 16
                            cycles more, with pd and cmp unknown
==========================  ===================================================

Results of ``signoff sim signoff/copdds.toml logic``:

==============================  ==============================================
Figure                          Value
==============================  ==============================================
failures, reset_unknowns        0, 0 (20 and 7 checks)
int_rst falls, dac_fast falls   edge 66 and edge 114 after pd falls
settled mean code               19.47 (39.69 mV)
settle time                     7.45 us
capture                         81 cycles after the wait, offset_code 20
                                (45.0 mV, 5.0 mV above the input)
OUT-ACC mean after capture      127.47 (-5.3 mV)
widest spread of use counts     1
pulse                           code 31 after 13 cycles, 164 pushes, 41
                                int_rst pulses, back within 4.23 us
cpu_bench_s                     47.8 s, most of it the Verilator build
==============================  ==============================================

Beside the tuned case every check passes at -60 mV with a -120 mV pulse and
at +90 mV with a +120 mV pulse. At -60 mV a +120 mV pulse reaches only
+60 mV, so the pulse checks find no push and fail. The code still overshoots
to 31 and back after such a step of 12 codes, because it slews one code a
cycle while the integrators wind up.

Planted fault
-------------

``tests/faults/loopctl_dwa_step.patch`` advances the DWA pointer by the code
of the previous cycle instead of the new one. The sign-off plants it in a copy
and reruns bench ``logic``. With the fault, ``dwa_balance`` reads a spread of
19 uses and ``failures`` is 1, while every other check still passes.

Design failures
---------------

Capture before the steady window could fill
   The first capture rule counted the first 16-cycle block mean as one of the
   four that must stay in the 2-code window, so capture came at cycle 132
   after pd fell. The plan asks for the mean to stay in the window for 64
   cycles after the first mean exists, which is cycle 144 at the earliest.
   The window now needs the first block mean and four more.
