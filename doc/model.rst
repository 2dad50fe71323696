Real-number model
=================

``model/vibfa_model.sv`` is VIBFA as a real-number SystemVerilog model. It
takes the input position x (in LSB), CLK and PD, and gives CODE and VALID from
``rtl/vibfa_encoder.sv`` itself, so the model's codes come from the same logic
as the chip's. It runs in Icarus from ``model/vibfa_model_tb.sv``, which writes
the same kind of code record as the transistor benches, and the figures come
from ``vibfa/measure.py`` as theirs do.

Equations
---------

The seventeen comparator inputs are channels j = 0 to 11 (the fine signals)
and j = 12 to 16 (the coarse signals of preamps 3, 6, 9, 12 and 15). Each
follows the input through its static transfer T_j, one pole and the bias
that comes up after power-down:

.. code-block:: none

   tau dv_j/dt = b(t) T_j(x(t) - s_jm) - v_j          tau = 1 / (2 pi f_p)
   b(t) = 1 - exp(-(t - t_r - t_w) / tau_w)           for t > t_r + t_w, else 0

Here t_r is the release of PD, and s_jm is the mismatch shift of the zero
crossing m of channel j that lies nearest x, which moves that crossing and
keeps its slope. At a rising clock edge t_k, comparator j decides
d_j = [v_j(t_k) + o_j > 0] with its offset o_j, and its SR latch shows the
decision after

.. code-block:: none

   t_d = t_0 + tau_r ln(V_ref / |v_j(t_k) + o_j|)      for |v_j + o_j| < V_ref, else t_0

A decision that is not out by the falling edge misses the encoder's register,
as on the chip. While PD is high the comparators do not evaluate and keep their
last decision.

Parameters
----------

Every parameter comes from a block run at the corner of the bench, inside the
same command, through signoff's header and cells, so the drawn array is
simulated from its extraction wherever it takes part. ``vibfa/model.py`` binds
each deck to the corner and runs it in its own folder.

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
     - how it is taken
   * - T_j (17 curves)
     - ``benches/crossings.sp``, DC sweep of the front end from x = -0.5 to 64.5 in 0.05 LSB steps
     - each channel's differential voltage on that grid, interpolated linearly
   * - f_p
     - ``benches/blocks/bandwidth.sp``, small signal with the comparators as loads
     - mean -3 dB frequency of fine signals 2, 3, 8 and 9
   * - t_0, tau_r, V_ref
     - ``benches/blocks/comparator_regeneration.sp``, one comparator on the clock buffer
     - t_0 is the delay from the CLK pin at 10 mV, tau_r the slope from 1 to 10 mV
   * - t_w, tau_w
     - ``benches/blocks/frontend_wake.sp``, front end released from power-down at a DC input
     - 10% and 90% times of the summed fine swing
   * - sigma of s_jm
     - the crossing sweep in 6 mismatch draws (seeds 1 to 6)
     - rms shift of the fine crossings, and separately of the coarse ones
   * - sigma of o_j
     - ``benches/blocks/comparator_offset.sp`` in 5 mismatch draws (seeds 1 to 5)
     - standard deviation of the offsets

The mismatch draws use the kit's mismatch sections in place of the corner's
nominal ones, with the seed given. The model draws each crossing shift and
offset on its own, which leaves out the correlation between neighbouring
crossings that share a preamp or a folder.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - row
   * - model_fs8
     - the transistor sine bench and the model's sine, both at 17/128 fs and 17 degrees
     - model_agreement (``sndr_gap_db``, model less transistors)
   * - model_hf
     - the model's sine at 57/128 fs (89.1 MHz), every corner
     - model_sndr_hf (stretch)
   * - model_mc
     - 1000 mismatch draws of the model's static transfer at typical
     - model_dnl_yield (stretch)
   * - model_static
     - the model's static transfer from the nominal sweep at typical
     - model_static_dnl (own row, at most 0.5 LSB)
   * - model_frequency
     - the model's sine at 14 frequencies and the transistor sine at 7, 17 and 59 of 128 bins, typical (``make sndr-frequency``)
     - none; it writes the table for the datasheet's plot

A static transfer has no pole and no wake-up. A comparator's decision can
change only at one of its decision points, the zeros of T_j + o_j moved by
their shifts, so the model is read once in the middle of each interval
between neighbouring points. Each code's width is then the total width of its
intervals, and DNL follows as from a ramp's histogram, exactly and without
the histogram's counting error. A slow ramp through the model took 0.3 ms of
Icarus time a clock, which would have made the 1000 draws take about
17 minutes. The interval method reads about 70 points a draw and takes about
a minute for all of them.

Limits of the model
-------------------

The model applies the whole front end's pole after the fold. A full-scale
input near 0.45 fs folds to about 700 MHz at the fine signals, far above the
pole, and there the split between the preamps' pole, which acts before the
fold, and the folders' and ring's, which act after it, matters. The coarse
channels take the same pole as the fine ones, because their delay stage is
matched to the fine path. The model has no noise, as the transistor benches
have none in transient, and no kickback from the comparators into the ring.
