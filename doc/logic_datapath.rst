Data path and CDR
=================

The data domain of the logic follows the recovered clock. ``nikso_des2`` runs on CK2G from
the slice and divides it by two into CK1G, and every other data-domain block runs on CK1G.
The 1:2 stage takes the four 4-bit streams on two CK2G edges and presents one 16-bit data
word and one 16-bit edge word. Data bit 2i is DE_i and bit 2i+1 is DO_i of the earlier CK2G
cycle, and bits 8 to 15 come from the later cycle in the same order, so bit 0 is first in
time. Edge bit j samples the boundary just ahead of data bit j, which makes edge bit 2i EO_i
and edge bit 2i+1 EE_i.

The slice moves its streams on the CK2G rising edge, and the 1:2 stage takes each CK2G
cycle on the falling edge a quarter period later. The word register runs on CK1G and takes
the two halves from those falling-edge registers, so every CK1G user gets a whole CK1G cycle
from the word, and no CK1G flop takes a value that moves on the CK2G edge that makes CK1G.
A word holds bits sampled about 0.6 to 1.6 ns before the CK1G edge that registers it.

Phase detector
--------------

``nikso_cdr`` votes on every pair of neighbouring data bits that differ, including the
pair formed by bit 0 and the last bit of the previous word. If the edge sample equals the
later bit, the clock samples after the crossing and the vote is late. If it equals the
earlier bit, the vote is early. The counts ``votes_late`` and ``votes_early`` are
combinational from the word register. The step decision compares the count of transitions
with twice the late votes, each count a single sum that synthesis builds as a carry-save
tree, and the accumulator, integrator and code bus values for a step up, a step
down and no step are computed from registers alone, so the votes only pick one of them
before the code register. Right after reset bit 0 of the first word does not vote, because
its predecessor is unknown.

Loop filter
-----------

The loop is a second-order bang-bang loop. On each word the sign of
``votes_early - votes_late`` moves the phase by one code (the proportional path) and the
integrator by ``integral_gain`` steps. The phase accumulator adds the integrator every word
and wraps over the 128 codes of one clock period. Its integer part is the code. A word with
equal votes or no transition moves only the accumulator.

The code reaches the slice through ``nikso_slew`` in the logic top. It moves the bus on the
CK2G falling edge, because the slice's code register latches for a short pulse after each
CK2G rising edge, and it moves it by one code a CK2G cycle, the shorter way round the 128
codes towards the loop's code. The bus is the reflected thermometer weight ``piw`` and the
Gray quadrant bits ``pis`` of "Interpolator code" from ``nikso_encoder``, the one encoder of
the logic. A word can move the loop's code by two (one code of proportional step plus the
integrator), and a load of two codes at once would move two unit cells or flip a quadrant
bit while its pair carries current. Two CK2G cycles a word give two codes a word, against
about 1.0 + 0.31 + 0.16 codes a word for the proportional step, 300 ppm and 0.2 UIpp at
4 MHz. The slice takes the first code of a word 1.5 ns after the CK1G edge that registered
the word (2.1 ns after its last bit, 3.1 ns after its first) and a second code 0.5 ns
later. ``nikso_cdr`` still has its own registered ``piw`` and ``pis``, which the top leaves
unused.

=======================================  ==========================================  ===============
Quantity                                 Value                                       At 16 Gb/s
=======================================  ==========================================  ===============
Code step                                1/128 of the clock period, 1/64 UI           0.98 ps
Proportional gain Kp                     1 code a word                               0.98 ps a word
Integrator resolution                    1/1024 code a word                          0.954 ppm
Integrator step                          ``integral_gain`` × 1/1024 code a word      0 to 14.3 ppm
Integrator range                         ±1049/1024 code a word                      ±1000.4 ppm
Phase accumulator                        7 integer and 10 fractional bits            
Loop delay, first bit to code register  3.1 words                                   3.1 ns
Phase dither with 3 words of delay       ±3.8 codes                                  ±0.06 UI
=======================================  ==========================================  ===============

We acquire with ``integral_gain`` 8 for 512 words, then use 2 for 512 words and 1 from then
on. The logic top counts words with a data transition from the start of acquisition and
takes the three gains from registers (``acquire_gain``, ``middle_gain``, ``track_gain``). Near lock the integrator settles with a time constant of 1024 / ``integral_gain`` words,
so this schedule pulls in quickly and then leaves a fine step. One code of proportional
gain is large against the integrator's overshoot over three words of delay, and the loop
stays stable for every gain up to 15 with a delay of one to five words.

The figures below come from the behavioural loop of ``tests/cases/cdr_loop_tb.sv``
(PRBS7, no noise, three words from a word's votes to its sampling phase), run with
``+drift=±0.3072 +acquire_gain=8 +acquire_words=512 +middle_gain=2 +middle_words=512
+track_gain=1 +words=4096`` at start phases of −10, 0, 7, 20, 33, 50 and 61 codes.
The testbench applies each code from the third word after the one that voted for it, and
the slice does the same except for about the first bit of that word.

=====================================================  ======================
Figure, ±300 ppm, 14 runs                              Worst
=====================================================  ======================
Edge samples within 4.5 codes of the crossing from     word 33
Integrator within 10% of 300 ppm from                  word 501
Integrator from word 2048, distance from 300 ppm       6.6 steps (6.3 ppm)
Integrator from word 2048, mean distance               1.5 steps (1.4 ppm)
=====================================================  ======================

At ±1000 ppm (``+drift=±1.024``) the same schedule holds the integrator within 7.6 steps
and the edge samples within 4.4 codes from word 2048.

Idle
----

With ``hold`` high the proportional path is off, the integrator is frozen and the
accumulator keeps adding it, so the interpolator turns at the held frequency. With
``track`` low nothing moves. The limit cycle leaves the integrator up to 3.4 ppm off at any
one word, and a held frequency more than 2 ppm off drifts by more than 0.32 UI over a 10 µs
idle. The loop therefore keeps a first-order average of the integrator over about 16
words (20 bits, 8 of them fractional), updated only on words with a transition and
not during hold, and ``hold`` loads the rounded average into the integrator. Tracking
resumes from that value when ``hold`` falls.

In the loop testbench with a 10,000-word idle after 4096 words of tracking
(``+idle_from=4096 +idle_words=10000``, the same 14 runs), the held frequency is at most
0.55 ppm off, the phase has moved by at most 0.11 UI at the end of the idle, and the edge
samples are back within 4.5 codes of the crossing within 5 words. After only 2500 words of
tracking the held frequency is up to 2.45 ppm off, because the integrator at gain 1 is
still settling, and the phase moves by up to 0.40 UI.

PRBS generator and checker
--------------------------

``nikso_prbs`` generates PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) sixteen bits a
word, bit 0 first in time. After reset it starts from the all-ones state, so its bits
match the bench's own pattern from bit 0. The checker runs while ``check`` is high. Until
it has seen 64 error-free words it reloads its reference from the received bits every word,
so it locks to any alignment of either pattern. Once ``synced`` is high the reference runs
on its own and every received bit error counts once into the saturating 16-bit ``errors``.
A word's errors are registered before they add up, so they show in the count one word later,
and the loss of sync below is judged on the same registered counts.
Errors are counted only while the reference runs on its own. Four words in a row with
four or more errors each drop ``synced`` and start a new search. With ``freeze`` high the
reference never reloads, so a stream that has slipped stays in error, which is what the
relock run needs to compare words at the alignment from before the idle. ``check`` low
clears the count and the search.

Verification
------------

``python3 -m pytest tests/test_rtl_code.py tests/test_rtl_cdr.py tests/test_rtl_prbs.py
tests/test_rtl_des2.py tests/test_pd_votes.py tests/test_rtl_lint.py`` builds every
testbench with Icarus in a temporary folder. It compares the encoder with
``bench/lib/interpolator_code.py`` for all 128 codes in both directions across the wrap,
checks the loop's votes, code and integrator word by word against a reference model, runs
the closed loop at ±300 ppm and through a 10 µs idle with the code bus of ``nikso_slew``
in the loop, and checks the generator bit for bit against ``bench/lib/stimulus.py``.
``tests/test_rtl_slew.py`` follows steps of ±5 codes across each quadrant boundary and the
wrap one code a load, and checks every CK2G load of a ±300 ppm loop run for more than one
unit cell of change or a quadrant bit flipped under current. The bring-up testbench makes
the same check on every load of the whole logic. The same run lints the four modules with
``verilator --lint-only -Wall`` and synthesises each with Yosys (``read_slang``,
``synth``) with no latch.

``bench/lib/pd_votes.py`` counts the votes of words recorded from the transistor lane.
``words_from_streams`` pairs the lane's CK2G cycles of DE, DO, EE and EO into CK1G words,
and ``count_votes`` feeds the words through ``nikso_des2`` and the detector of ``nikso_cdr``
in ``bench/logic/pd_votes_tb.sv`` with ``track`` low and returns each word's late and early
counts. The testbench also reads a file of DE DO EE EO fields directly (``+words=FILE``,
``+binary`` for binary fields).
