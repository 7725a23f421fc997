Logic registers
===============

The host reaches the logic through a synchronous 16-bit bus on CKREF. A transfer lasts one
cycle with ``host_valid`` high, a write takes ``host_wdata`` at the end of that cycle, and
a read returns ``host_rdata`` in the next cycle. Unmapped addresses read as zero and writes
to them or to read-only fields are ignored. Every register sits in the CKREF domain, so the
host bus works before the slice produces a recovered clock.

=======  =================  =====  =======  ======  ==========================================
Address  Field              Bits   Reset    Access  Description
=======  =================  =====  =======  ======  ==========================================
0x00     start              0      0        rw      runs the bring-up while high, low returns
                                                    the sequencer to reset and holds the divider
0x00     prbs31             1      0        rw      checker polynomial, 0 PRBS7, 1 PRBS31
0x00     half               2      0        rw      half-speed mode (slice HALF)
0x00     hyst_override      3      0        rw      drive ``hyst_code`` outside calibration
0x00     hyst_code          5:4    2        rw      hysteresis code while overridden
0x01     state              3:0    0        r       sequencer state (table below)
0x01     cal_fail           4      0        r       calibration ended in failure
0x01     locked             5      0        r       sequencer in the data state
0x01     idle               6      0        r       8 words without a data transition
0x01     fault_state        11:8   0        r       step that ended in the error state
0x02     timeout_reset      7:0    2        rw      time-out of the reset step
0x03     timeout_idle       7:0    16       rw      time-out of the wait for idle
0x04     timeout_cal        7:0    32       rw      time-out of calibration
0x05     timeout_acquire    7:0    32       rw      time-out of acquisition
0x06     timeout_lock       7:0    32       rw      time-out of lock
0x07     words_per_density  7:0    4        rw      words per density
0x07     check_steps        11:8   3        rw      comparator steps m of each check
0x08     acquire_gain       3:0    8        rw      integrator step for the first 512 voting
                                                    words
0x08     track_gain         7:4    1        rw      integrator step from voting word 1024 on
0x08     middle_gain        11:8   2        rw      integrator step in between
0x10     trimc              7:0    0        r       comparator trim in use (operating trim once
                                                    calibrated), TRIMC7 sign
0x10     trimc_cal          15:8   0        r       comparator trim found at code 0
0x11     trim_de            5:0    0        r       DE sampler trim, two's complement
0x11     trim_do            13:8   0        r       DO sampler trim
0x12     trim_ee            5:0    0        r       EE sampler trim
0x12     trim_eo            13:8   0        r       EO sampler trim
0x13     code               6:0    0        r       interpolator code
0x14     frequency          15:0   0        r       loop integrator in 1/1024 code a word,
                                                    sign-extended from 12 bits
0x15     errors             15:0   0        r       PRBS bit errors since the checker started
=======  =================  =====  =======  ======  ==========================================

Time-outs count in units of 1024 CKREF cycles (1.024 µs at 1 GHz). A step that is still
waiting when its count is reached ends in the error state, and a count of 0 ends it at once.
A word is one CK1G word of 16 data bits, which carries eight decisions of each sampler, so
the reset value of 4 words gives 32 decisions of one sampler and 128 of the summed density.

Sequencer
---------

=====  =========  ====================================================  ===================
Code   State      Leaves when                                           Time-out
=====  =========  ====================================================  ===================
0      reset      start is high and the data domain has left reset      timeout_reset
1      wait idle  the line is idle                                      timeout_idle
2      calibrate  calibration is done (to acquire) or fails (to error)  timeout_cal
3      acquire    data transitions arrive                               timeout_acquire
4      lock       the PRBS checker is synchronised                      timeout_lock
5      data       the line goes idle                                    none
6      idle       data transitions return (to lock)                     none
7      error      start goes low                                        none
=====  =========  ====================================================  ===================

The divider reset (``slice_rstb``) is low in reset and high in every other state, and the
data domain is reset with it, so a restart always begins with fresh calibration and loop
state. The sequencer raises ``slice_rstb`` only once it has seen the data domain in reset,
so the status of an earlier run cannot move it on. The loop tracks from acquisition on. In
idle the integrator and the offset codes hold and the interpolator keeps turning at the held
frequency. When transitions return, the sequencer goes through lock to data without
recalibrating, so the checker resynchronises before errors count again. The integrator steps
(in 1/1024 code a word) by ``acquire_gain`` for the first 512 words with a data transition
after acquisition starts, by ``middle_gain`` for the next 512 and by ``track_gain`` from
then on. The data domain counts these words itself, so a far end that starts late still
meets the acquisition gain, and an idle keeps the finer gain and the held frequency its
resolution. Only a restart, which resets the data domain, begins the schedule again. The checker
runs in lock and data and compares against its own running sequence in data.

Clock crossings
---------------

The word output comes straight from the word register of the 1:2 stage, which moves on the
rising edge of CK1G and holds for a whole CK1G period. The word and ``word_valid`` move
together and are taken on the next rising edge of CK1G. ``word_valid`` is high in the data
state.

The recovered clock and CKREF are unrelated, and at 300 ppm their phases slip through each
other every 3.3 µs. Level signals cross through two-flop synchronisers. The control fields
used in the CK1G domain (the PRBS select, the hysteresis override, words, check steps and
the three integral gains) cross as one word with a request and acknowledge, so a host write
arrives in the CK1G domain whole and never mixed with the previous value. The trims, the
code, the integrator and the error count cross back the same way, and the read-only
registers show the latest complete snapshot, a few CK1G cycles old. While the data domain is
held in reset they read as its reset values.

For timing, the paths into the first flop of each synchroniser (``meta`` in ``nikso_sync``)
and from ``held`` to ``dst_data`` in ``nikso_xfer`` cross between unrelated clocks. The
handshake holds ``held`` still for at least two destination cycles before ``dst_data`` takes
it, so a maximum delay of one CKREF period on those paths is ample. The data domain's
reset comes from ``slice_rstb`` and is asserted asynchronously, and each domain releases it
through its own synchroniser.

Calibration
-----------

``nikso_cal`` runs the three steps of the offset calibration on the CK1G words. The
densities of DE and DO come from the even and odd bits of the data word, those of EO and EE
from the even and odd bits of the edge word. After every trim change the calibration drops
five words before it counts. A word taken on a CK1G edge holds bits sampled about 0.6 to 1.6
ns before it and passes two registers before it is counted (a copy of the word, then its
counts), and TRIMC follows its search value one cycle late, so the comparator has at least
1.3 ns to settle. Calibration ends in failure
on a comparator result at ±127, a sampler result at -32 or +31, a centring walk that reaches
the end of the comparator range, or a check that fails three times in a row (each failure
repeats the search before it). The hysteresis override applies only outside calibration,
which sets code 0 for step 1 and code 2 for step 2 itself.

The searches of step 1 run first, the comparator's and then the four samplers' with the
comparator at its result. The checks follow in the same order, and both step the comparator
trim to m steps under and over its result with the sampler trims at their results. The
comparator check reads the summed density of all four samplers. Run before the sampler
searches, it would pass only when m comparator steps, times the front end's gain, carry
every untrimmed sampler across its own trip point. The offset bench's transistor seeds
failed it there on 15 to 17 of 20 seeds a corner (CI run of commit 24dca01, in the slice
notes), and taken after the sampler searches it passed on every seed at every corner run
(``comparator_check_after_samplers_failures``, in the failure notes). The logic bench's
``spread`` case, with sampler offsets 67 mV apart against 12 mV for m steps, calibrates in
this order and fails in the former one. A
failed comparator check repeats the comparator search on untrimmed samplers and then the
sampler searches. A failed sampler check repeats only the sampler searches. The
``check_steps`` register sets m for the logic bench and the chip.
