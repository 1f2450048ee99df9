Calibration of the pulse
========================

The pulse must short stage 1 while s1p and s1n cross. In fallback lock figil_ctrl holds the pulse off and walks
the delay trim while the early/late flop reads the ring once a reference cycle. pulse_gen sends its strobe from
the trimmed edge through a CML stage and a copy of the s1 converter to the flop's clock pin, and the s1 converter
(cml2cmos) drives the flop's data pin. The flop balances when its clock trails its data by its own threshold, so
calibration leaves the pulse centre at that threshold less pulse_gen's sample error from the s1 crossing. The
sample error is the strobe's delay from the pulse centre less the data converter's delay from the crossing
(``sample_error_ps`` of the pulse_gen bench).

Nominal figures
---------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - sample error (pulse_gen bench)
     - +11.0 ps
     - +3.3 ps
     - +18.9 ps
   * - injection's rest less the pump's rest at the calibrated code (``pulse_offset_ps``, loop bench)
     - -46.6 ps
     - -58.4 ps
     - -21.4 ps
   * - trim step (pulse_gen bench)
     - 20.2 ps
     - 32.3 ps
     - 13.8 ps

The sample errors are the loop bench's fit decks in the clean-clone CI run of 1ae6d0c (schematic pulse_gen and
converters), the offsets that run's loop bench (extracted ring), and the trim steps the pulse_gen bench through
signoff sim at each corner (schematic). At tt the loop's offset is 34 ps beyond the -12.7 ps at which the
bench's nominal figures put the pulse centre (below), and that difference has not been broken down.

Mismatch
--------

``make calibration-mismatch`` runs the pulse_gen bench at tt on 30 fixed-seed mismatch samples and takes the
flop's threshold from the nominal retime_ff run (-1.7 ps, within a 1.0 ps interval). Every case of the retime_ff
deck has its own flop and converters, so its samples give no single flop's threshold, and the flop's own
mismatch is left out. The ring is the bench's stand-in source, so the ring's mismatch is left out too.

On 6615944 (schematic) 28 of the 30 samples gave a figure. Sample 9 failed at its operating point (gmin and
source stepping failed, then the transient operating point stopped with its time step too small). Sample 11 sat
in the transient operating point until signoff stopped it after 30 minutes. The other 28 gave:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - pulse centre less s1 crossing, nominal
     - -12.7 ps
   * - mean over the samples
     - -24.8 ps
   * - sigma
     - 18.0 ps
   * - mean - 3 sigma to mean + 3 sigma
     - -79.0 to +29.3 ps
   * - trim step at tt
     - 20.2 ps

Three sigma is 54 ps, 2.7 trim steps, against the one trim step that the plan allows. The two converters are the
path's slowest parts, the data converter's edge coming 375.7 ps after the s1 crossing at tt (pulse_gen deck of
the loop bench's fit in the clean-clone CI run of 1ae6d0c, schematic), but each part's share of the spread was
not separated. The samples' mean also sits 12 ps below the nominal run.

The comparator on s1
--------------------

A comparator on s1p and s1n themselves removes both converters from the path, but each front end tried so far
either set the ring back at every strobe or slowed it by 4.5 to 8.2% (``doc/failures.rst``, Strobe setting the
ring back and Preamplifier on s1 slowing the ring). The flop stays until the ring has that speed to spare at ss
with its Kvco within the loop's bandwidth rows.
