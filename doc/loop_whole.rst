Whole transistor loop with calibration
======================================

``make loop-whole CORNER=tt`` runs the whole loop on transistors with figil_ctrl calibrating the delay trim
itself. It is the ``loop_whole`` bench of ``signoff/figil.toml``, which no row reads, so CI does not run it. The
bench fits the model at the corner, places the free-running ring with two open-loop runs, reads the code that
calibration reaches in a fallback-locked run with the trim stepped through the codes around the model's (as the
loop bench does), and then runs the whole loop from that state:

* figil_ctrl is preloaded in the calibrate state with lock high, the band forced by register to the model's band
  and the trim two codes from the calibration runs' code, on the side from which a calibration from the middle
  code comes;
* vctrl starts at the free-running ring's vctrl for 700 MHz, and the divider 5 ps ahead of the reference;
* the run lasts 253 reference cycles (2.5 us) at 200 points a ring cycle, and the logic's own windows of 72 cycles
  step the trim, end the calibration and enable injection.

Result at tt
------------

The run was made on e752adb through ``signoff sim signoff/figil.toml loop_whole --corner tt`` (schematic, all
blocks on transistors, figil_ctrl under Icarus through d_cosim).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - band, forced
     - 8
   * - code from the calibration runs, model's code
     - 4, 3
   * - starting trim
     - 6
   * - trim steps by the logic
     - 6 to 5 at 0.744 us, 5 to 4 at 1.464 us
   * - trim reached
     - 4, the calibration runs' code
   * - injection enabled, boost lowered
     - 2.184 us, 2.189 us
   * - lock flag
     - high throughout
   * - over the last 20 cycles (0.33 us after injection starts)
     - frequency error -52 ppm, divider drift 10.6 ps, mean offset -17.0 ps, spur -52.4 dBc, period jitter
       4.1 ps, power 8.49 mW with the logic's 0.5 mW
   * - processor time
     - 4788 s for the whole-loop deck (358382 points), 5617 s for the bench with its fit, open-loop and
       calibration runs

The logic's calibration on the transistors lands on the same code as the calibration runs of the loop bench, one
code above the model's. The run ends 33 cycles after injection starts, before the injected loop's tail of about
1 us has settled, so its lock criterion (drift under 5 ps over 20 cycles) is not met and is not expected to be;
the settling run of the loop bench covers lock with injection. The PFD's agree output fell at the run's last
reference edge (2.537 us), after the window; its cause was not traced.

Failures met
------------

* The first whole run was placed from an open-loop run without the logic in the deck, so its divider's first count
  could end a ring period away from the placing run's; the run is now placed by an open-loop run that carries the
  same preloaded logic with the pump off (``doc/failures.rst``, Logic outputs at zero in the loop decks).
* The trim pins pass through code 4 for about 0.1 ns on the step from 6 to 5, because each bit ramps on its own
  in the deck's bridges. The step comes 0.33 ns after a reference edge, while that edge's pulse may still be in
  pulse_gen; whether a trim step disturbs that one pulse was not measured.
