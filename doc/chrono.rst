Ten-minute chronoamperometry records
=====================================

No transistor run can hold ten minutes of a 1 kS/s record, so these records come from the model
of the front end (tubcell/model.py). `make chrono` runs the model bench at the typical, slow and
fast corners, reads each run's parameters.json, makes one ten-minute record a corner
(tools/chrono.py and tubcell/chrono.py) and measures it. The figures below are from the model,
fitted to block runs of the bias block and the control OTA on their schematics and of tia_core
from its extracted layout.

Record
------

- Five potential steps, 120 s apart: set points of +100, +200, +150, 0 and -100 mV. Each
  plateau's steady current lies on one oxidation wave with a 200 nA limit and a half-wave
  potential of +80 mV: 137, 198, 187, 8.7 and 0.19 nA.
- After each step the cell current decays as k/sqrt(t - t_step + 2 ms) onto its steady value,
  with k from -5 to +4 nA s^0.5. The 2 ms keeps the first sample inside full scale.
- Noise: white Gaussian samples from a fixed seed (20), shaped in the frequency domain by the
  square root of the model's input-referred density S_I(f) at the corner. The record is periodic
  and holds nothing below 1/600 Hz.
- Readout: OUT - VWE = Vos_T - Rf (1 + a2 I + a3 I^2)(I - I_leak), with I the cell current plus
  the noise, then the two-point calibration at -150 and +150 nA.

Measurement
-----------

- Noise: the rms of the reading less the cell current from 0.1 to 100 Hz, from the periodogram
  of the whole record, with the bins on a band edge counted half.
- Plateaus: the mean of the reading over the last quarter of each plateau (30 s). The plateau
  error is that mean less the plateau's steady current; the front-end error is that mean less the
  mean of the cell current over the same window, which leaves out the cell's own decay.

tests/test_chrono.py holds each measurement to synthetic records with known answers: white noise
of known density, sines inside, outside and on the edges of the band, flat and decaying plateaus
with an offset, and short, uneven or garbled records, which must fail.

Results
-------

From `make chrono` (model, parameters from the model bench at each corner, with every leaf
extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Time to make the record
     - Noise of the record, 0.1 to 100 Hz
     - Model's integrated noise
     - Worst plateau error
     - Worst front-end error
   * - typical
     - 0.10 s
     - 11.69 pA
     - 11.65 pA
     - -0.164 %
     - +0.0031 %
   * - slow
     - 0.08 s
     - 10.62 pA
     - 10.58 pA
     - -0.164 %
     - +0.0029 %
   * - fast
     - 0.06 s
     - 14.09 pA
     - 14.03 pA
     - -0.164 %
     - +0.0038 %

Errors are in % of the 300 nA full scale. The plateau error is the same at each corner because it
is the cell's own decay: over the last quarter of the fourth plateau (90 to 120 s after the step
to 0 mV) the transient of -5 nA s^0.5 still carries about -0.49 nA. The front end adds at most 0.004 % of full scale,
inside the 0.5 % readout limit of the specification. The record's noise lies within 0.5 % of the
model's closed-form integral at each corner; the difference is the scatter of one record.

The fast record is shown in doc/chrono.png (made by `make plots` from the model bench at fast).

.. image:: chrono.png
