Model parameters
================

The SystemVerilog model takes its parameters from block decks that the model and lane
benches run at their own corner. ``bench/lib/model_params.py`` runs the decks one after the
other, measures, and writes ``params.txt``, ``pulse_16g.txt``, ``pulse_8g.txt`` and
``pi_table.txt`` into a run folder, with every other figure in ``figures.txt``. It reads the
corner header and netlist from signoff when signoff runs the bench, and composes them for
``--corner`` otherwise. It never reuses an earlier run.

.. code-block:: sh

   python3 bench/lib/model_params.py --corner tt --out build/model_params/tt
   python3 bench/lib/model_params.py --corner tt --half    # adds pi_table_half.txt
   python3 model/budget.py build/model_params/tt/figures.txt tests/cases/budget/ci_24dca01_tt.txt

The benches call ``write_params(folder, corner)``, which returns the figures. The model bench
calls it with ``half=True``, since its half-speed run needs ``pi_table_half.txt``, and the
lane bench without. The parameter
set of ``tests/cases/model_params_tt/`` is the logic bench's fixed set, and the first line of
each of its files names the command that made it.

Decks
-----

=====================  ==========================================================================
Deck                   What it measures
=====================  ==========================================================================
``model_frontend``     termination, comparator, gain stage and bias with four samplers in reset
                       as load: small-signal gain and ``.noise`` at code 0, DC transfer (offset
                       and limit), a 2 mV step, trim codes ±64 at code 0, and triangle sweeps
                       of the windows at codes 1 to 3 and at code 2 with trim +16
``model_sampler``      two samplers behind the gain stage's 0.9 kΩ, bisected at trim 0, +16
                       and −16 (ten decisions each)
``model_decision``     one sampler: decision time at ±5 mV, tail current, power, and the step
                       time that the decision follows for steps from −5 and −15 mV to +5 mV
``model_instant``      the front end at hysteresis code 2 with four samplers clocked at their
                       phases through drivers of the clock buffer's size and the slice's clock
                       pin loads: the pad edge of a long run bisected against one EE decision
``model_pi``           both interpolator slices, clock buffers, the four samplers' clock pins
                       with the slice's dummy loads and the divider, from power-up, codes
                       8, 16 … 120 and then 0 driven straight onto the slices, 500 ps each
``model_pi_half``      the same on 4 GHz clocks with HALF high, every 16th code, 1 ns each
``model_deser``        one deserialiser and the retiming flop at 8 GHz with a 1100 pattern
``model_channel``      bench driver, channel, both pads and the termination at 16 and 8 Gb/s,
                       and a linear 16 Gb/s source on the same chain with its S21
=====================  ==========================================================================

``bench/decks/gen_model_pi.py`` writes both interpolator decks.

How each parameter is found
---------------------------

- ``fe_gain`` is the ac gain at 1 MHz. The DC transfer's slope at its zero crossing must
  agree within 25%.
- ``fe_tau_s`` is the single pole that, with a pure delay, fits the output of the 2 mV step
  best, gain free, on a 0.25 ps grid. At tt the fit leaves 0.09% rms.
- The model's two stages are fitted on the data edges at code 2: the comparator's pole alone,
  then the gain stage's pole and a delay on the comparator's model output. ``fe_delay_s`` is
  that delay moved by the median lead of the model's zero crossings over the deck's on
  these edges (``fe_crossing_lead_s`` in ``figures.txt``), since the samplers act on the
  crossings and the shape fit alone leaves them about a picosecond early.
- ``fe_limit_v`` is half the spread of the DC transfer between ±150 mV at the pads. Both
  ends must be flat (slope under 5% of the gain).
- The windows come from sweeps at 2.5 and 5 mV/ns, and each trip point is extrapolated to
  zero rate (twice the slow one less the fast one). At tt this gives 7.68, 15.72 and
  16.36 mV at codes 1 to 3, against 7.7, 15.7 and 16.4 mV from the 0.7 mV/ns sweeps of the
  slice notes. Code 0 comes from DC sweeps both ways.
- ``trimc_step_v`` is the shift of the code-0 trip point from trim −64 to +64 over 128
  codes. ``trimc_widen_v`` is the growth of the code-2 window at trim +16, over 16 codes.
- ``fe_noise_v`` is the output noise from 1 MHz to 100 GHz over the gain. The deck runs on
  the sparse solver, since KLU gives wrong ``.noise`` results.
- The four samplers are one cell with nominal devices, so their offset is one systematic
  figure, known to 0.2 mV. ``samp_trim_step_v`` is the trip's shift from trim +16 to −16
  over 32 codes, at the gain stage's output common mode.
- ``samp_decision_s`` is the mean of the Q rise and fall delays after CLK falls at 5 mV.
- ``samp_aperture_s`` treats the sampler as a box that averages its input. A step from −a to
  +a trips when the box is half full, and a step from −3a to +a when it is three quarters
  full, so the box is four times the difference of the two trip times.
- ``samp_instant_s`` is where the model centres that box, after the clock edge at VDD/2. The
  instant deck finds the pad edge that the EE sampler just decides as high, with all four
  samplers clocked, and takes the time at which the same edge crosses zero at the sampler
  inputs with every sampler held in reset. That is the front end under the load that the
  front-end deck fits, so the figure carries the sampler's own delay and the extra lag that
  clocked samplers put on their inputs. The decision deck's small steps place the box's
  centre 4.1 to 7.0 ps after the edge (``samp_aperture_centre_s`` in ``figures.txt``), but
  that is the trip of a step at a source behind 1.5 kΩ into one sampler, not the decision on
  a data edge through the front end, and the model no longer uses it.
- ``samp_noise_v`` is an estimate, because ngspice's devices are silent in transient. We
  take the input pair's white noise averaged over the aperture, 4kTγ/(gm·A) with γ = 1, and
  gm of each input device as half the measured tail current over n·kT/q with n = 1.4.
- ``pi_table.txt`` holds the last falling edge at VDD/2 of CKDB, CKD, CKEB and CKE before
  the end of each code's window, modulo 125 ps after the CK0 source edge. The non-linear part
  of the times repeats every 128 codes, so the 16 measured codes are interpolated to all 128
  by trigonometric interpolation, which passes through every measured code.
- ``ck2g_delay_s`` is the median delay from each CK2G rise to the CKD rise before it.
- ``pulse_16g.txt`` and ``pulse_8g.txt`` are the pad's response to one bit less the all-low
  level (``pad_v0``), every 1 ps from the launch for 2.5 ns.

The clock buffers settle slowly after a step of eight codes. At tt the firing times moved by
up to 1.9 ps between the last edge of a 250 ps dwell and of a 500 ps one, and by up to 0.6 ps
between 375 ps and 500 ps. With 250 ps the quadrature error read 2.6 ps (7.6°) and dropped to
0.14 ps at 500 ps, so every code holds 500 ps.

Channel check
-------------

The linear source's pulse agrees with the FFT of the chain's S21 within 0.012% rms at every
corner. The driver's pulse arrives 18.75 ps later than a 15 ps trapezoid at the driver's
source would, and after that delay it agrees with the S21 prediction within 2.1% of the peak
and 3.3% rms at every corner.

Results
-------

The figures below come from ``python3 bench/lib/model_params.py --corner CORNER`` on commit
54b9296 (tt with ``--half``, whose half-speed deck took 183 CPU seconds more), and on 09a6ba5
at ss_cold, whose run first stopped where a settling period held two edges. CPU seconds
were taken with two runs at a time on this machine. ff_cold needs 323 seconds, about 8% over
the 300 that we aim at for one corner, mostly in the front end's window sweeps.

======================================  ==============  ==============  ==============  ==============
Figure                                  tt              ss_hot          ss_cold         ff_cold       
======================================  ==============  ==============  ==============  ==============
Front-end gain at code 0                19.0            12.5            24.4            21.2          
Pole (ps)                               22.0            22.0            23.8            19.2          
Pure delay (ps)                         4.75            5.50            4.50            4.00          
Limit (mV)                              402             416             422             343           
Offset at code 0 (µV)                   1.1             30.1            0.0             0.0           
Window, code 1 (mV)                     7.68            3.43            7.33            7.68          
Window, code 2 (mV)                     15.72           12.21           15.08           13.72         
Window, code 3 (mV)                     16.36           13.03           15.73           14.22         
Noise at the pad (µV rms)               211             313             174             175           
Comparator trim step (mV)               0.188           0.260           0.167           0.146         
Window widening (mV a code)             0.118           0.100           0.110           0.101         
Sampler offset (mV)                     +0.10           -0.10           +0.10           +0.10         
Sampler trim step (mV)                  2.87            2.67            1.94            3.39          
Decision time at 5 mV (ps)              28.8            39.2            36.1            21.1          
Aperture (ps)                           10.3            14.4            13.4            7.2           
Aperture centre after the edge (ps)     4.1             4.3             7.0             3.0           
Sampler noise, estimate (mV rms)        0.70            1.01            0.58            0.51          
CK2G after CKD (ps)                     66.2            77.0            70.7            59.3          
DE firing at code 0 (ps)                49.8            62.8            57.3            40.0          
Interpolator step, least and most (ps)  0.42 / 1.53     0.66 / 1.48     0.55 / 1.55     0.22 / 2.04   
Quadrature error (ps)                   0.17            0.31            1.46            0.15          
Data sampler off its bit centre (ps)    0.15            0.22            0.95            0.08          
All-low pad level (mV)                  -195.2          -209.1          -209.1          -179.0        
Pulse peak, 16 and 8 Gb/s (mV)          252.8 / 319.7   270.2 / 341.9   270.2 / 341.9   232.2 / 293.7 
Power: comparator, gain, bias (µW)      721 / 157 / 78  631 / 149 / 69  600 / 133 / 69  801 / 165 / 85
Power: interpolators, buffers (µW)      507 / 352       423 / 288       409 / 249       563 / 470     
CPU: front end, samplers, decision (s)  54 / 14 / 11    52 / 17 / 11    64 / 20 / 11    80 / 20 / 12  
CPU: interpolator, deser, channel (s)   212 / 5 / 2     202 / 5 / 2     200 / 4 / 2     206 / 4 / 2   
CPU of all decks (s)                    298             291             302             323           
======================================  ==============  ==============  ==============  ==============

The sampler offset is the first bisection step's sign at 0.2 mV resolution, since nominal
devices put it well under that. At tt the half-speed table gives a quadrature error of 1.4 ps
in 250 ps and a worst data sampler 1.1 ps off its bit centre.
