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
buffer and the ramp legs' white noise). The two counts are the logic's comparator synchroniser.
s_k is the ramp at the comparator's edge less the held sample at the release, so it holds the
comparator's offset and delay at the 10-bit slope and whatever the sample does between the
release and the edge. It is taken per cell at the two block levels and is linear in v_k between
them. A cell reads 0 when its comparator is already high at the release and full scale when it
never fires.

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
       comparator, and of the ramp legs (their white density at 1 MHz)
     - n_k and e_k (estimates, as in the noise bench)
   * - reference, at 0.175 and 0.475 V
     - the whole channel at the same clock and trim, one frame written with every hold
       starting at the level, a 10-bit conversion released by the bench (320 counts at
       0.175 V)
     - nothing: codes from each comparator's first edge, for the gain check only

The bench prints ``ramp_inl_lsb``, the largest deviation of the ramp from its best-fit line
over the counts where it lies within 0.10-0.55 V, in LSB of 0.45 V / 1024, and
``gain_error_pct``, ``|model / reference - 1|`` in %, where each gain is
(mean code at 0.475 V - mean code at 0.175 V) over the measured IN levels. It writes every
parameter, the ramp and both sets of codes to ``model.json`` in its run folder.

Results
-------

Every figure in this section is from the model bench in the clean-clone run of commit
bef4c46 (2026-12-21), with the model fed by block runs on the schematic ramp, buffer, bias,
line and termination and the extracted array, and the reference gain from whole-channel
conversions on the same netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit
   * - ramp INL (LSB)
     - 1.12
     - 1.13
     - 1.85
     - 1.05
     - at most 3
   * - gain error, model against transistors (%)
     - 0.39
     - 0.11
     - 0.06
     - 0.23
     - at most 1
   * - input-to-code gain, model (counts/V)
     - 2276.2
     - 2309.4
     - 2276.7
     - 2317.1
     -
   * - input-to-code gain, reference (counts/V)
     - 2285.2
     - 2306.9
     - 2278.1
     - 2322.5
     -
   * - model codes less reference codes, mean at 0.175 and 0.475 V
     - +5.3, +2.6
     - +2.9, +3.6
     - +3.2, +2.8
     - +7.3, +5.7
     -
   * - trim code
     - 73
     - 178
     - 117
     - 21
     -
   * - input-referred noise, kT/C and conversion (uV rms)
     - 304
     - 256
     - 313
     - 433
     -
   * - minutes of the bench's run (one thread, 12 jobs on 8 cores)
     - 4.4
     - 4.1
     - 3.7
     - 4.4
     -

The first cut of the model found two faults in the circuits (Design failures, 52 and 53). The
ramp's slope fell by 4 % over a conversion because the comparators' mode change pulled vbp,
which biases the ramp legs, and vbp took a microsecond to recover; the comparators now have
their own vbp copy. Then the ramp line lagged the ramp for about 20 ns after the release, a
knee of 5.5 LSB at ss_cold, because the buffer's unity-gain frequency was 3.5 MHz there; the
buffer now runs at twice the current with a smaller Cc. Its second stage later took twice its
current through a sink twice as wide, against the kick of many comparators firing together
(Design failures, 60); the sink's capacitance on the line brought back a knee below 0.12 V,
1.85 LSB at ss_hot. The INL plot below is from the run of 105db03, before that change.

The model reads 2.6 to 7.3 counts high against the reference at every corner. Part of it is in
the held samples, which the cells run writes with bench windows in one frame, and the gain
does not see such an offset.

Other limits of this model:

- the window replay takes its edge shapes from cell 8 of the line run, which loads the line
  with schematic cells;
- s_k holds what the sample does until the cells run's edge, 0.2-0.4 us after the release,
  and no drift over a longer conversion;
- the held sample's move with an input step after the close (about 1 % of the step, the
  feedthrough run) is not carried;
- the noise terms are .noise estimates, as in the noise bench, and the sine records treat them
  as white and independent from sample to sample. They take the ramp legs' white noise only
  and leave out the ramp current's flicker noise, which is common to the 16 cells and grows
  with the code.

Long records (outside CI)
-------------------------

``make linearity``, ``make sine`` and ``make calibration`` read ``model.json`` of a model bench
run (``MODEL_JSON``, by default the tt run under ``build/signoff/cuewave.sim.model``) and write
their results to ``build/model/``. ``make model_plots`` draws the plots below into
``doc/plots/``.

The tables hold the ``make`` targets' results from the model bench's tt run in CI's run of
105db03 (model).

.. list-table:: make linearity (noiseless sweep in 1/50 LSB steps, every cell, codes inside 0.125-0.525 V at IN)
   :header-rows: 1

   * - Figure
     - Worst cell
   * - DNL
     - 0.037 LSB
   * - INL, end-point line of each cell
     - 0.094 LSB

.. list-table:: make sine (0.19 V about 0.325 V, 65536 samples in cell order, 309 uV rms at the input)
   :header-rows: 1

   * - Input
     - SNR
     - SINAD
     - ENOB
   * - 0.95 MHz
     - 45.8 dB
     - 45.8 dB
     - 7.31
   * - 0.95 MHz, calibrated
     - 52.1 dB
     - 52.1 dB
     - 8.36
   * - 31.3 MHz
     - 45.4 dB
     - 45.4 dB
     - 7.26
   * - 31.3 MHz, calibrated
     - 50.8 dB
     - 50.8 dB
     - 8.15

SNR counts the cells' offset and gain spurs as noise. After calibration the noise of the
held sample and the conversion limits it.

.. list-table:: make calibration (per-cell offset and gain from 64 conversions at 0.135 and 0.515 V)
   :header-rows: 1

   * - Figure
     - Value
   * - cell-to-cell offset sigma before calibration
     - 0.82 mV
   * - gain spread (max - min) before calibration
     - 0.99 %
   * - largest static error after calibration, over 0.125-0.525 V
     - 0.28 mV (0.63 LSB)
   * - random error after calibration
     - 323 uV rms

.. image:: plots/model_ramp_inl_tt.png

.. image:: plots/model_linearity_tt.png

.. image:: plots/model_noise.png
