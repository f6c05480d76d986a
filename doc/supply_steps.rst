Supply steps and the G driver
=============================

The reference must hold its output while the supply moves inside its range. After calibration a
1 us step of the supply to the other end of the range (0.9 V, or 1.32 V at slow), 200 us there and a
1 us step back, moves VREF by at most 2.1% and VREF is back within 1% of its new level within 16 us
of each step. This note gives the cause of the collapse that the first design showed under the same
steps, the change that removed it, and the figures.

Collapse of the first design
----------------------------

The runs below are a first form of the supply-step bench (``supply_step``: the whole circuit with the
logic pinned in the calibrated state, 2 pF and one gate on VREF, the step at 150 us rather than
200 us) on the circuits of commit 84e4b6b, schematic with the three drawn leaves extracted, read from
the saved nodes.

.. list-table::
   :header-rows: 1

   * - Corner and step
     - VREF before
     - VREF at its extreme
     - Recovery
   * - tt, 1.2 to 0.9 V in 1 us
     - 299.4 mV
     - 23.6 mV, 45 us after the step
     - within 1% of its new level 180 us after the step
   * - tt, 0.9 to 1.2 V in 1 us
     - 296.9 mV
     - 447.7 mV (+51%), 8 us after the step
     - 42 us
   * - slow, 0.9 to 1.32 V in 1 us
     - 303.8 mV
     - 505.4 mV (+66%), 12 us after the step
     - 68 us
   * - slow, 1.32 to 0.9 V in 1 us
     - 304.4 mV
     - 2.0 mV, still there 209 us after the step, at the end of the run
     - none within the run

The path, read from the nodes at tt for the falling step:

- G, the gate of the PMOS mirror, carried the hold capacitor and the mirror gates, all referenced to
  vdd, so G fell with the supply by 0.28 V. The amplifier's output was tied to G through the closed
  loop switch and fell with it.
- Cc (27 pF) carried that step into stage 1. ``o1`` fell from 0.340 to 0.094 V within the 1 us edge,
  and the second stage, whose NMOS gates sit on ``o1``, was cut off.
- With the second stage off, its PMOS load charged the output and G upward, about 0.1 V in 20 us.
  That shrank the mirror's VSG, and 20 us after the step the core carried 3% of its current.
- The amplifier is biased from the core, so its tail and loads fell with the core current, and stage
  1 needed Cc·ΔV/I, tens of microseconds at the falling bias, to bring ``o1`` back.
- The start-up detector saw the dead core only 100 us later, because its sense node holds 1 pF and
  is charged by a copy of the core current, which was then a few nanoamperes.

The rising step at slow does the same in reverse: ``o1`` is kicked up, the second stage pulls G down
and the core runs at several times its current until stage 1 has slewed back.

The cause is the reference of the nodes, not a slow detector or a missing bias floor. The PMOS gates
need G to follow vdd, while the amplifier's output, Cc and the second stage are referenced to vss.
Any step of vdd must then pass a charge of Cc·ΔV through ``o1``, 8 pC for a 0.3 V step on 27 pF, and
stage 1 has 100 to 200 nA to supply it.

Fix
---

G is now driven through a diode. MPD, a diode-connected copy of the mirror unit, sits on G, and its
current comes from the NMOS MX with its source resistor RX, whose gate is ``h``. The amplifier's
output drives ``h`` through the loop switch, and the hold capacitor sits on ``h`` and is referenced to
vss (see *Architecture*, section G driver). G follows vdd through the diode, and ``h``, the output,
Cc and ``o1`` no longer see the step. The loop's phase margin, the supply rejection and the hold of
the trim code during calibration follow from the same change.

We looked at three other mends before this one and kept none of them.

- A bias floor for the amplifier, independent of the core, keeps stage 1 alive, but the kick of
  ``o1`` remains. With the second stage cut off, the output and G still rise by the kick before stage
  1 pulls ``o1`` back, which turns the core nearly off. (Reasoning from the node voltages above, not
  simulated on its own.)
- A faster start-up detector only shortens the tail of the collapse.
- The supply feed-forward plates of the note *Supply rejection at 1 kHz* cancel the small-signal
  path through the load mirror. For a falling step the mirror can lower its sink current only from
  about 100 nA to zero, against the 4 to 8 uA that Cc·dV/dt asks for in 1 us.

Results
-------

Bench ``supply_step``, from ``signoff run`` in a clean clone of commit 7dd626f, schematic with the
drawn leaves extracted. The rows step_deviation (at most 10%) and step_recovery (at most 50 us)
judge every corner of CI. A recovery of 0 means that VREF did not leave the 1% band.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - VREF settled / at the other supply
     - Largest change
     - Recovery after the first / the second step
   * - tt
     - 1.2 to 0.9 V and back
     - 299.74 / 299.18 mV
     - 1.31%
     - 7.8 / 0 us
   * - slow
     - 0.9 to 1.32 V and back
     - 304.26 / 304.84 mV
     - 1.49%
     - 9.9 / 15.1 us
   * - fast
     - 1.32 to 0.9 V and back
     - 291.06 / 290.66 mV
     - 2.02%
     - 8.2 / 6.9 us
   * - ss_bcs
     - 0.9 to 1.32 V and back
     - 313.12 / 313.90 mV
     - 1.66%
     - 6.5 / 8.8 us
   * - ff_wcs
     - 1.32 to 0.9 V and back
     - 278.96 / 279.08 mV
     - 1.79%
     - 15.1 / 12.5 us

Supply dip
----------

Bench ``powerup_events`` runs the whole power-up with the logic's RTL in the loop, then the same
two steps after cal_done, then a dip of the supply to 0.4 V for 20 us with rst_n held high. During
the dip core_ok falls, stage 1 is held at its reset level and ``h`` follows the amplifier toward the
low supply. The logic stays in its done state, so the code and cal_done are kept, and the loop
restores the core when the supply returns.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF at its lowest in the dip
     - Back within 1% after the supply's return
     - Code and cal_done
   * - tt
     - 143.4 mV
     - 10.3 us
     - kept (code 32)
   * - slow
     - 111.4 mV
     - 20.3 us
     - kept (code 31)
   * - fast
     - 153.0 mV
     - 11.8 us
     - kept (code 32)

The rows dip_recovery (at most 100 us), events_code and events_done judge tt, slow and fast in CI
(clean clone of commit 7dd626f). At ss_bcs and ff_wcs VREF was back 11.9 and 26.5 us after the
supply's return with the code and cal_done kept, in a ``signoff run`` on the circuits of commit
0466eb2. The kit's flops are not simulated at 0.4 V: the logic is its RTL model, whose input
bridges read against half the present supply.

Design failures met
-------------------

- The first G driver had MX undegenerated (four 0.6/0.13 um devices in series). The amplifier is
  biased from the core, so a rise of ``h`` raised both the core current and the current of the second
  stage's PMOS load, a positive feedback around the output. The loop bench's operating point found a
  latched state with the core at 93 uA, and a power-up at tt never settled. A source resistor of
  about 300 k left 22 to 43 degrees of margin, and about 1.3 Mohm (RX) gives 65 to 74 degrees, with
  the positive feedback at about a tenth of the second stage's gm. The planted fault rx_length keeps
  this case: RX drawn 96 um long gives −3.6 degrees at tt and −33.9 at fast (loop bench, commit
  7e8f495).
- The loop bench's and the supply-rejection bench's operating points failed at slow and at ss_bcs
  after the change ("timestep too small" in the transient fallback). The supply-rejection bench now
  starts G, ``h``, the amplifier's output and ``o1`` near their levels in the loop, and the loop bench
  gives every node 1 Tohm to ground, which moves its operating point's VREF by about 0.14 mV.
