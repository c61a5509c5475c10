The channel model
=================

``model/cuewave.py`` describes one channel at one corner. Cell k holds

.. code-block:: text

   v_k = g_k (v_in(t_k) + n_k) + p_k          t_k = k T_stage + dt_k

and its code is the count at which the ramp, with its own INL, passes the held sample shifted
by the comparator's trip shift s_k:

.. code-block:: text

   r(c) = r_0 + a c + INL(c)                  r(c_k) = v_k + s_k(v_k) + e_k
   code_k = floor(c_k) + 2

n_k is the kT/C noise of the real hold node and e_k the conversion noise (comparator, ramp
buffer and ramp legs). The two counts are the logic's comparator synchroniser. s_k is the ramp
at the comparator's edge less the held sample at the release, so it holds the comparator's
offset and delay at the 10-bit slope and whatever the sample does between the release and the
edge. It is taken per cell at the two block levels and is linear in v_k between them. A cell
reads 0 when its comparator is already high at the release and full scale when it never fires.

Every parameter is named once, with its unit and the run that sets it, in ``PARAMETERS`` at the
top of the file. The model runs no simulation. It is fed by the model bench.

The model bench
---------------

``scripts/model_bench.py`` is the command bench ``model`` of ``signoff/cuewave.toml``. At
signoff's corner it makes its own block runs, builds the model from them, and then holds the
model against whole-channel conversions that never feed it.

.. list-table::
   :header-rows: 1

   * - Run
     - What is simulated
     - What it gives the model
   * - clock, pad
     - the delay line alone for 500 ps a stage (the capture's search), and the termination's
       divider
     - VCTRL and the generator's EMF for the later runs
   * - ramp
     - the whole channel with nothing written, BUSY raised WAKE + 2 counts before the release
       as the logic does, 1024 counts at a trim code whose end lies in 0.54-0.55 V (one or two
       runs, each predicting the next code)
     - r_0, a and INL(c), and the ramp INL figure
   * - line
     - the delay line with 16 sampling cells, one write-clock pulse
     - T_stage, dt_k, and the edges that the cells run replays
   * - cells, at 0.125 and 0.525 V
     - the extracted array with its termination, bias and ramp buffer, written by bench
       windows that cross VDD/2 where the line's do (10, 50 and 90 % points of cell 8's edges),
       leaving recording mode as in a conversion (BUSY, the ramp line's fall, the wake-up),
       then a bench ramp into the buffer, fast up to 15 mV below the level and at the 10-bit
       slope through it
     - g_k and p_k from the held samples at the release, s_k from the ramp line at each
       comparator's edge
   * - noise
     - .noise of a hold node in track mode (the array), of the ramp buffer with a balanced
       comparator, and of the ramp legs
     - n_k and e_k (estimates, as in the noise bench)
   * - reference, at 0.175 and 0.475 V
     - the whole channel at the same clock and trim, one frame before the converted one, a
       10-bit conversion released by the bench (320 counts at 0.175 V)
     - nothing: codes from each comparator's first edge, for the gain check only

The bench prints ``ramp_inl_lsb``, the largest deviation of the ramp from its best-fit line over
the counts where it lies within 0.10-0.55 V, in LSB of 0.45 V / 1024, and ``gain_error_pct``,
|model / reference - 1| in %, where each gain is (mean code at 0.475 V - mean code at 0.175 V)
over the measured IN levels. It writes every parameter, the ramp and both sets of codes to
``model.json`` in its run folder.

Results
-------

Every figure in this section is from the model bench (``signoff sim signoff/cuewave.toml model
--corner C``), with the model fed by block runs on the schematic ramp, buffer, bias, line and
termination and the extracted array, and the reference gain from whole-channel conversions on
the same netlists. ss_hot was not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - ramp INL (LSB)
     - 5.42
     - 3.53
     - 4.60
     - at most 3
   * - gain error, model against transistors (%)
     - 0.009
     - 1.14
     - 0.091
     - at most 1
   * - input-to-code gain, model (counts/V)
     - 2284.4
     - 2310.4
     - 2302.1
     -
   * - input-to-code gain, reference (counts/V)
     - 2284.6
     - 2284.4
     - 2300.0
     -
   * - model codes less reference codes, mean at 0.175 and 0.475 V
     - +10.6, +10.5
     - +17.9, +25.7
     - +9.3, +9.9
     -
   * - trim code
     - 71
     - 177
     - 21
     -
   * - input-referred noise, kT/C and conversion (uV rms)
     - 330
     - 266
     - 448
     -
   * - CPU-minutes of the bench
     - 11.7
     - 12.5
     - 11.0
     -

The ramp misses its row at every corner run. Its slope falls by about 4 % over a conversion at
tt (0.456 mV a count over the first 200 counts, 0.437 over the last 200), because vbp, which
biases the ramp legs, is still recovering from BUSY's rise when the ramp is released. The 18
comparators switch their boost sources off as BUSY rises, and the boosts' gate capacitance pulls
vbp down by about 12 mV. vbp is the core node of the beta multiplier and settles with a time
constant of about 1 us, twice the wake-up (Design failures, 47). The INL plot below shows the
bow and the slow start after the release.

The model misses what the ramp does in a conversion with samples written. At ss_cold the
reference's ramp ran 6.2 mV above the model's ramp at count 155 (0.175 V written) and 9.0 mV
above it at count 840 (0.475 V), which accounts for 0.95 % of the 1.14 % gain error. The same
vbp disturbance depends on the record and on the held levels, and a ramp run with nothing
written does not see it. Presetting the ramp run's hold nodes to 0.325 V closed only a quarter
of the gap (1.4 mV at count 155), so it was not kept. The model also reads 9 to 26 counts high
against the reference at every corner. About 2 mV of this is the same ramp difference and the
rest is in the held samples, which the cells run writes with bench windows in one frame where
the reference records two frames through the line. The gain does not see such an offset.

Other limits of this first cut:

- the window replay takes its edge shapes from cell 8 of the line run, which loads the line
  with schematic cells;
- s_k holds what the sample does until the cells run's edge, 0.2-0.4 us after the release,
  and no drift over a longer conversion;
- the noise terms are .noise estimates, as in the noise bench, and the sine records treat them
  as white and independent from sample to sample.

Long records (outside CI)
-------------------------

``make linearity``, ``make sine`` and ``make calibration`` read ``model.json`` of a model bench
run (``MODEL_JSON``, by default the tt run under ``build/signoff/cuewave.sim.model``) and write
their results to ``build/model/``. ``make model_plots`` draws the plots below into
``doc/plots/``.

The tables hold the ``make`` targets' results from the model bench's tt run (model).

.. list-table:: make linearity (noiseless sweep in 1/50 LSB steps, every cell, codes inside 0.125-0.525 V at IN)
   :header-rows: 1

   * - Figure
     - Worst cell
   * - DNL
     - 0.057 LSB
   * - INL, end-point line of each cell
     - 4.89 LSB

.. list-table:: make sine (0.19 V about 0.325 V, 65536 samples in cell order, 330 uV rms at the input)
   :header-rows: 1

   * - Input
     - SNR
     - SINAD
     - ENOB
   * - 0.96 MHz
     - 45.4 dB
     - 42.9 dB
     - 6.83
   * - 0.96 MHz, calibrated
     - 51.6 dB
     - 45.3 dB
     - 7.23
   * - 31.5 MHz
     - 45.1 dB
     - 42.7 dB
     - 6.80
   * - 31.5 MHz, calibrated
     - 50.5 dB
     - 45.0 dB
     - 7.19

SNR counts the cells' offset and gain spurs as noise. After calibration the ramp's bow, as
harmonics, limits SINAD.

.. list-table:: make calibration (per-cell offset and gain from 64 conversions at 0.135 and 0.515 V)
   :header-rows: 1

   * - Figure
     - Value
   * - cell-to-cell offset sigma before calibration
     - 0.89 mV
   * - gain spread (max - min) before calibration
     - 1.10 %
   * - largest static error after calibration, over 0.125-0.525 V
     - 2.06 mV (4.7 LSB), the ramp's bow
   * - random error after calibration
     - 340 uV rms

.. image:: plots/model_ramp_inl_tt.png

.. image:: plots/model_linearity_tt.png

.. image:: plots/model_noise.png
