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
and j = 12 to 16 (the coarse signals of preamps 3, 6, 9, 12 and 15). The
input first passes the preamps' pole. Each channel is then its static transfer
T_j of that input, scaled by the bias that comes up after power-down, and
passes the pole of the folders and ring and the two poles of the comparator's
gain stages:

.. code-block:: none

   u(t)     = x(t) through one pole at f_in
   f_j(t)   = b(t) T_j(u(t) - s_jm) through one pole at f_fold
   v_j(t)   = f_j(t) through two poles at f_cmp
   b(t)     = 1 - exp(-(t - t_r - t_w) / tau_w)     for t > t_r + t_w, else 0

Here t_r is the release of PD, and s_jm is the mismatch shift of the zero
crossing m of channel j that lies nearest u, which moves that crossing and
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
each deck to the corner and runs it. The model benches of one sign-off run share
these runs. At typical, model_fs8, model_hf, model_static and model_mc all need the
nominal sweep and the regeneration run, so the first bench that asks for a run
simulates it in ``shared/`` beside ``spec/`` and the others wait for it and read
it. A run is named by a hash of its deck, header, cells and logic image, so only
identical simulations are shared, and each bench's folder keeps a link to the runs
it used.

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
     - how it is taken
   * - T_j (17 curves)
     - ``benches/crossings.sp``, DC sweep of the front end from x = -0.5 to 64.5 in 0.1 LSB steps
     - each channel's differential voltage on that grid, interpolated linearly
   * - f_in, f_fold, f_cmp
     - ``benches/blocks/bandwidth.sp``, small signal with the comparators as loads
     - -3 dB frequencies from the input to preamps 8 and 9 (f_in), to fine
       signals 8 and 9, and to the StrongARM's input in fine comparators 8
       and 9; f_fold and f_cmp are the poles that bring the cascade to the
       second and third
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
     - ``benches/blocks/comparator_offset_fine.sp``, 20 fine comparators of mismatch seed 1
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
     - model_agreement (``sndr_gap_db``, model less transistors); model_codes_mismatch and
       model_codes_rms (own rows, below)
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
20 minutes. The interval method reads about 70 points a draw and takes about
a minute for all of them.

Agreement with the transistors
------------------------------

At typical the bandwidth bench gives 264 MHz to the preamp outputs, 255 MHz
to the fine signals and 159 MHz to the StrongARM's input (inside model_fs8 of
the clean-clone CI run of 4c8673a, schematic blocks with the array
extracted), so f_in is
264 MHz, f_fold 1.35 GHz and f_cmp 354 MHz: the comparators' two gain stages
take most of the bandwidth of the folded signal. The 128-sample record of the
fs/8 sine is short, and even an ideal quantiser gives 36.9 to 38.2 dB on it
as the sampling instants move by 0.1 ns or the amplitude by 1% (computed in
Python for the bench's sine), so
model_agreement carries about 0.7 dB of pattern on top of the model's own
error.

At 59/128 fs (92.2 MHz) the transistors give 19.2 dB and the model 24.4 dB
at typical (``make sndr-frequency`` on commit ed750db, schematic blocks with
the array extracted; 19.6 and 24.4 dB before the comparator tails were built
from unit fingers; a model of one pole at the fine signals' bandwidth had
given 27.7 dB in the same kind of run). Both lose about 5% of the amplitude and lag by 1.2 ns. The
transistors' extra error lies in the middle of the range, where the input
moves fastest, at 2 to 4 LSB. A ramp of 10 LSB/ns through the front end and
the comparators' gain stages (``benches/blocks/crossing_delay.sp``, a design
bench, ``signoff sim`` at typical, schematic blocks with the array
extracted) delays the 70 crossings by 1.60 ns on average with a spread of
0.085 ns, and the end folds by as little as 1.32 ns and as much as 2.09 ns.
Carrying those delays as shifts in proportion to the input's slope made the
model far too pessimistic (31 dB at 7/128 fs against the transistors'
37.0 dB), so they are not the delays of a linear filter, and the model leaves
them out (doc/failures.rst). The stretch row model_sndr_hf is therefore an
optimistic figure.

Codes compared sample by sample
-------------------------------

SNDR alone cannot tell a good model from none. An ideal quantiser that
samples the bench's sine at the transistor record's own edges, with no front
end at all, gives 37.0 dB on the fs/8 record named below (computed in
Python), within 0.1 dB of the transistors' 36.98 dB, and would pass
model_agreement. model_fs8 therefore also compares the model's 128
codes with the transistors' sample by sample. It prints the share of samples
whose codes lie more than 1 LSB apart (``code_mismatch_share``) and the rms
difference in LSB (``code_rms_lsb``), and beside them the same two figures for
the ideal quantiser (``ideal_code_mismatch_share`` and ``ideal_code_rms_lsb``),
which gate nothing. ``make sndr-frequency`` prints them at its three
transistor bins (``bin59_code_rms_lsb`` and so on), and
``python3 -m vibfa.model codes MODEL_RECORD TRANSISTOR_RECORD BIN``, with
SIGNOFF_DVDD set to the run's logic supply, gives them from the records of a
finished run. The figures below were taken that way, at typical, from the
records of model_fs8 in the clean-clone CI run of d5093ad (those of a3d1c27
and f32bc3e are identical) and of ``make sndr-frequency`` on commit ed750db,
both schematic blocks with the array extracted.

.. list-table::
   :header-rows: 1

   * - input
     - run
     - model, share over 1 LSB
     - model, rms
     - ideal quantiser, share over 1 LSB
     - ideal quantiser, rms
   * - 7/128 fs (10.9 MHz)
     - make sndr-frequency, ed750db
     - 0
     - 0.20 LSB
     - 0.71
     - 2.26 LSB
   * - 17/128 fs (26.6 MHz)
     - model_fs8, CI run of d5093ad
     - 0
     - 0.36 LSB
     - 0.875
     - 5.26 LSB
   * - 59/128 fs (92.2 MHz)
     - make sndr-frequency, ed750db
     - 0.27
     - 1.60 LSB
     - 0.95
     - 14.2 LSB

The transistors trail the input by about 1.5 ns, the group delay of the
front end's and the comparators' poles, so at fs/8 the ideal quantiser is up
to 8 codes off where the sine is steepest. The own rows model_codes_mismatch
and model_codes_rms hold the fs/8 figures at typical to at most 0.02 (2 of
the 128 samples) and at most 0.5 LSB. When no sample is more than 1 LSB off,
0.5 LSB rms means that a quarter of the samples stand one code apart. The
rms row also catches a pole 10% below the measured one: the model in Icarus on the
parameter file of that CI run gives 0.61 LSB with f_in 10% lower and 0.69 LSB
with f_cmp 10% lower, and with all three poles left out a share of 0.875 and
5.15 LSB at 37.2 dB.

The rows tell the model from one without a front end, not from a bare delay.
An ideal quantiser delayed by 1.49 ns, a delay fitted to this very record,
gives no sample more than 1 LSB off and 0.46 LSB rms at fs/8 (computed in
Python on the same records). At 59/128 fs the best such delay gives 2.5 LSB
rms, where the model gives 1.60 LSB, but near 0.45 fs only model_hf runs, and
it has no transistor sine to compare with, so no row compares codes there.
The figures at 59/128 fs come from ``make sndr-frequency``, which gates
nothing.

Limits of the model
-------------------

The poles are fitted to small-signal runs, and every channel shares them, so
the model has no large-signal delay and no delay that differs from one
crossing to the next. The coarse channels take the same poles as the fine
ones, because their delay stage is matched to the fine path. The model has no
noise, as the transistor benches have none in transient, and no kickback from
the comparators into the ring.
