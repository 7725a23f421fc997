Crossed corners
===============

The four locked corners pair the slow process with low supply and the fast process with
high supply, and move the passives with the process. The specification's ranges allow other
crossings, so we ran each block's shortest bench once at five of them, outside CI. A
crossing that breaks a block becomes a row of the project's configuration on a locked corner
(``at``), or is listed in ``signoff/pending``.

=====================  =======  ========  ======  ============
Crossing               Process  VDD (V)   T (°C)  R and C
=====================  =======  ========  ======  ============
ff_hot_low_rc_low      ff       0.665     125     −15%
ff_hot_low_rc_high     ff       0.665     125     +15%
ss_cold_high_rc_low    ss       0.735     −40     −15%
tt_hot_low             tt       0.665     125     nominal
tt_cold_low            tt       0.665     −40     nominal
=====================  =======  ========  ======  ============

Every figure below comes from ``make crossings`` (``bench/crossings.py``, run folders under
``build/crossings/``) on the netlists of the merge that this table was committed with. The
cells are those of the lane. The interpolator and clock-buffer deck ``clkbuf_pi`` feeds the
buffers from both interpolator slices, and ``pi_flip`` times a quadrant flip.

Results
-------

===========  ====================================  ===========  ===========  ===========  ===========  ===========
Block        Figure                                ff hot,      ff hot,      ss cold,     tt hot,      tt cold,
                                                   low RC       high RC      high VDD     low VDD      low VDD
===========  ====================================  ===========  ===========  ===========  ===========  ===========
front end    smallest tail Vds (mV), at least 50   86.7         85.7         57.1         89.1         54.1
front end    code-2 window (mV), 10 to 25          12.07        12.16        15.08        12.08        14.49
front end    code-0 window (mV), at most 2         0            0            0            0            0
front end    code-1 / code-3 window (mV)           4.1 / 12.8   4.3 / 12.8   7.9 / 15.6   3.7 / 12.8   7.3 / 15.0
front end    idle toggles, 2000 UI                 0            0            not run      0            0
sampler      decision at 5 mV, CM 150 mV (ps)      28.2         28.2         29.2         32.9         30.6
clkbuf       stops below / runs from (mVppd)       4.5 / 6.3    3.0 / 4.2    4.6 / 6.3    5.2 / 7.2    5.2 / 7.2
clkbuf       start after the supply ramp (ns)      0.95         1.47         1.09         1.34         1.47
clkbuf       duty error (%)                        0.17         0.18         0.06         0.33         0.10
pi, clkbuf   smallest interpolator swing (Vppd)    0.64         0.53         0.76         0.61         0.68
pi, clkbuf   duty error at the buffer outputs (%)  0.62         0.48         0.65         0.39         0.55
pi           quadrant gate, slowest edge (ps)      26.9         26.9         26.9         26.5         25.3
div4         CK2G slips, first edge (CK edges)     0, 2         0, 2         0, 2         0, 2         0, 2
deser        hand-over setup / hold (ps)           52.9 / 65.6  52.9 / 65.6  51.9 / 66.2  55.0 / 62.3  51.9 / 66.6
deser        word errors                           0            0            0            0            0
===========  ====================================  ===========  ===========  ===========  ===========  ===========

What failed
-----------

- At ss_cold with 0.735 V and R and C 15% low, the hysteresis bench stopped in its trim
  sweep at code −64 with "Transient op failed, timestep too small". The windows of the four
  codes had already been measured and are in the table. The idle run did not take place,
  so idle hold is not shown at this crossing. The item is listed in ``signoff/pending``
  (``crossing_ss_cold_high_trim_sweep``).
- No block stopped working or missed a row at the other crossings. The code-1 window falls
  to 3.7 to 4.3 mV at the hot crossings, which is the same shortfall as at ss_hot, and code 3
  stays within 0.7 mV of code 2 (both listed in ``signoff/pending``).
