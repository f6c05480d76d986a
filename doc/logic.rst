Calibration logic, latch and mid tap
====================================

The calibration trims the amplifier offset with a 6-bit successive approximation on the DAC
code. A small state machine (sar_control) steps the amplifier through reset, open loop and
search, and a clocked StrongARM latch compares the amplifier output with a half-supply tap. The
state machine runs as compiled RTL inside the SPICE decks (XSPICE d_cosim with a Verilator
model), and every signal that it sends to an analog block leaves through a kit standard cell.

State machine
-------------

The state machine is clocked on the rising edge of clk and reset asynchronously by rst_n low.
core_ok passes a two-flop synchronizer first. Every output is a flop, so the switches see no
decode glitches and the state holds when the clock stops.

The loop opens on the tenth clock edge that sees the synchronized core_ok high
(SETTLE_CYCLES), which is 110 to 120 us after core_ok rises, or after rst_n is released if that
comes later. The closed loop settles with a time constant of about 9 us at tt and 15 us at slow
(see Amplifier, trim DAC and calibration switches), so a shorter wait opens the loop while
V(+in) - V(-in) is still moving, and the trim then nulls a transient instead of the offset. The
row open_settled bounds that error at the earliest possible open edge, on a 10 us and a 1 ms
ramp with rst_n released at the end of the ramp.

.. list-table:: startup bench, nominal, schematic, commit 0023f2e
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - core_ok after the start of the 10 us ramp
     - 6.6 us
     - 9.4 us
     - 5.3 us
   * - V(+in) - V(-in) at the earliest open edge (120 us) from its settled value, 10 us ramp
     - 0.0014 mV
     - 0.025 mV
     - below 0.0001 mV
   * - the same, 1 ms ramp (open edge at 1110 us)
     - below 0.0001 mV
     - 0.006 mV
     - below 0.0001 mV
   * - VREF within 1 %, worse ramp (row startup)
     - 43.3 us
     - 47.2 us
     - 29.6 us
   * - smallest core current while core_ok is high after the ramp, over its final value
     - 1.00
     - 1.00
     - 1.00

At slow the input error at 100 us is still 0.098 mV, so nine cycles would leave no margin.

.. list-table:: Sequence (clk 100 kHz)
   :header-rows: 1

   * - Step
     - Cycles
     - State
   * - reset
     - while rst_n is low
     - loop=1, cc=1, sel=0, code 100000, half=0, mid_en=0, latch_en=0, rst1=0, cal_done=0
   * - wait
     - synchronizer, then 10
     - core and loop settle; the count restarts whenever the synchronized core_ok is low
   * - open
     - 1
     - loop=0, cc=0, sel=1, mid_en=1, rst1=1
   * - search
     - 12, two for each bit, MSB first
     - first edge: the previous decision is registered (the previous trial bit is cleared when
       dec=1), the next trial bit is set, half=1, rst1=1. Second edge: rst1=0, latch_en=1
   * - close
     - 2
     - half=0, rst1=1, cc=1 with the loop still open (the LSB decision is registered on this edge),
       then loop=1, sel=0, rst1=0, mid_en=0. Cc goes in one cycle before the loop closes, while
       stage 1 is held at its reset level, so that the output settles near h before the switch
       connects them
   * - done
     - until the next reset
     - cal_done=1, the clock may stop

The latch clock is lclk = !clk & latch_en, so the StrongARM evaluates on the falling clk edge
after the second edge of a bit, 5 us after rst1 is released. Its SR latch holds dec across the
next rising edge, where the state machine registers it. dec=1 means the amplifier output is
above vmid, so the trial code is too high and its bit is cleared. A new release of rst_n starts
a new calibration.

The state register has three bits for six states, so codes 6 and 7 are unused. They are never
entered in operation, but a disturbed flop can load one. The next rising edge then returns the
state machine to WAIT with the reset value in every register but the synchronizer. The loop
closes, Cc goes in, -in returns to B, the code goes back to 100000, the half unit is parked, the
mid tap and the latch are disabled and cal_done falls. The wait then counts its 10 cycles again
and a whole calibration follows. The synchronizer keeps running, because it holds a valid sample
of core_ok.

By default Yosys extracts the state machine, re-encodes it one-hot and drops the branch of the
unused codes, so a one-hot code with no bit or two bits set would stick. The state register
therefore carries the attribute fsm_encoding = "none", and the netlist keeps the binary code and
the recovery. We checked this by hand on the routed netlist of commit 4a9866e (6_final.v of the
flow, kit cell models without their timing checks, Icarus). Codes 6 and 7 were forced on the
state nets across one rising edge, after every third edge from 0 to 30 of a calibration. All 22
loads returned to WAIT with the reset outputs, and each was followed by a calibration that ended
on the code of a clean one.

.. list-table:: sar_control ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk, rst_n, core_ok
     - in
     - system clock, active-low reset, start-up done
   * - dec
     - in
     - latch decision, 1 when the amplifier output is above vmid
   * - code[5:0]
     - out
     - DAC code (d5..d0)
   * - half, loop, sel, cc, rst1, mid_en
     - out
     - analog controls, as in the sequence table
   * - latch_en
     - out
     - enables lclk for the next low half of clk
   * - cal_done
     - out
     - calibration finished

d_cosim sees the wrapper sar_control_cosim, which has one input and one output vector because
vlnggen reorders ports. The first pin on the instance is the most significant bit.

.. list-table:: d_cosim vectors
   :header-rows: 1

   * - Vector
     - Bits, first pin first
   * - ins[3:0]
     - clk, rst_n, core_ok, dec
   * - outs[13:0]
     - d5, d4, d3, d2, d1, d0, half, loop, sel, cc, rst1, latch_en, mid_en, cal_done

The library is built by ``make cosim`` (build/sar_control.so). The flow's synthesis of
sar_control gives 29 flops and 200 cells after timing repair (see Flow).

Start-up detector
-----------------

core_ok comes from the startup block. Two copies of the core PMOS at 0.2 of a unit each (MPR,
MPC, gate on G) feed a small replica of the core's PTAT cell. MPR feeds a one-unit NMOS diode
(MD). MPC feeds det, which four units with the same gate (MS) pull down through RS. MS can sink
4·I·exp(−I·RS/VT), which falls below the copy current I once I·RS = VT·ln(4). Below that point det
is low, core_off is high and the pump pulls G down; above it det rises, the pump stops and core_ok
rises. The point is set by the ratio of RS to R1, both rhigh, so it follows the resistor corner
and the temperature as the core current does.

With no core current det stays low, because the off current of the four NMOS units exceeds that of
the PMOS copy, and a 1 pF cap holds det low while vdd ramps. The detector has no hysteresis, so a
core that stops pulls core_ok low again and restarts both the pump and the wait. After the start
the block draws the two copy currents, about 100 nA at tt.

.. list-table:: Core current at the rise of core_ok over its final value (DC sweep of G, hand runs, schematic)
   :header-rows: 1

   * - MOS, resistor corner
     - 0 C, 0.9 V
     - 0 C, 1.32 V
     - 27 C, 1.2 V
     - 70 C, 0.9 V
     - 70 C, 1.32 V
   * - tt, typ / bcs / wcs
     -
     -
     - 0.661 / 0.690 / 0.646
     -
     -
   * - ss, typ / bcs / wcs
     - 0.654 / 0.679 / 0.653
     - – / 0.731 / –
     -
     -
     - – / – / 0.728
   * - ff, typ / bcs / wcs
     - – / 0.605 / –
     -
     -
     - – / – / 0.639
     - 0.681 / 0.711 / 0.667

These are static thresholds from hand runs of ngspice on the circuits of commit d74915c, outside
the signoff configuration, which does not define the crossing corners. The threshold is the core
current at which core_ok rises in a DC sweep of G down from vdd, and a closed reference loop at the
same corner gives the final current. In every one of these runs core_ok stayed below 1 mV while
G was within 0.15 V of vdd. In a transient start core_ok rises later, because det must discharge its 1 pF. The row
core_ok_level checks the whole start-up on both ramps at the three signoff corners.

Interface cell (logic_if)
-------------------------

logic_if holds the d_cosim instance. clk, rst_n, core_ok and dec each pass a sg13g2_buf_1
before an adc_bridge, so every external input loads exactly one kit cell input. Each output
leaves a dac_bridge into a sg13g2_buf_1 powered from vdd and vss, so no analog block is driven
by a bridge. latch_en is inverted by a sg13g2_inv_1 and combined with the buffered clock in a
sg13g2_nor2_1 that drives lclk. The bridge thresholds (vdd/2) and the high level (vdd) are
brace expressions of the supply parameter, which ngspice accepts in a .model inside the
subcircuit, as is the d_cosim .model card itself.

logic_if is not a library cell. Decks include it, because its model names the library through
$ROOT.

Latch
-----

The latch is an NMOS-input StrongARM followed by an SR latch. The input common mode is vdd/2,
only 0.45 V at 0.9 V, so the input pair uses L = 0.5 um, whose VTH is lower than at minimum
length. The comparator is in precharge while clk is low and draws only leakage then.

.. list-table:: Latch devices
   :header-rows: 1

   * - Device
     - W/L (um)
     - Role
   * - XM0
     - 0.3/0.13
     - tail switch on clk
   * - XM11
     - 0.3/2, gate on vdd
     - tail current limiter
   * - XM1, XM2
     - 0.5/0.5
     - input pair (inp, inn)
   * - XM3, XM4
     - 0.5/0.13
     - NMOS cross-coupled pair
   * - XM5, XM6
     - 0.5/0.13
     - PMOS cross-coupled pair
   * - XM7 to XM10
     - 0.3/0.13 PMOS
     - precharge of outn, outp, p, q
   * - Xsetn, Xresetn, Xq, Xqn
     - sg13g2_inv_1, sg13g2_nor2_1
     - equal loads on outn and outp, NOR SR latch driving dec

Both inputs are high-impedance nets in the system, so the bench feeds them through 1 Mohm with
5 fF on each. The input-referred offset is divided by the amplifier gain, so we sized the pair
for low kickback rather than for matching (sigma(VTH) about 8 mV per device). The tail limiter
makes the integration slow enough that the inputs recover from the clock kick before the
decision.

.. list-table:: Latch bench, schematic, +-10 mV overdrive at vdd/2
   :header-rows: 1

   * - Corner
     - t_decide +10 mV (ns)
     - t_decide -10 mV (ns)
     - iq with clk low (nA)
     - kick on inp (mV)
   * - tt
     - 2.37
     - 2.27
     - 0.35
     - 4.7
   * - slow
     - 9.23
     - 8.98
     - 0.035
     - 3.2
   * - fast
     - 1.77
     - 1.71
     - 11.0
     - 5.4

The decision time is taken from lclk at vdd/2 to dec at 90 % (rising) or 10 % (falling), and the
idle current is averaged over 3 us of a transient with clk low. dec reaches the rails at every
corner. In hand runs of the same bench the latch still decided correctly at +-1 mV at all three
corners, and failed at +-0.25 mV at tt and fast, so its systematic offset lies between 0.25 mV
and 1 mV.

Mid tap
-------

The mid tap is a stack of two equal long PMOS diodes, each with its body on its own source,
with a PMOS switch above and an NMOS switch below. The symmetry puts vmid at vdd/2 without body
effect at any corner. The switches open both ends when en=0, and a sg13g2_inv_1 makes the
complement for the top switch. The diodes are 0.3/36 um, and their gate capacitance also
steadies vmid against the latch kick.

.. list-table:: Mid tap bench, schematic
   :header-rows: 1

   * - Corner
     - vmid (mV)
     - vmid - vdd/2 (mV)
     - on (nA)
     - off (nA)
     - settling to 2 mV (us)
   * - tt
     - 599.98
     - -0.017
     - 30.3
     - 0.058
     - 0.62
   * - slow
     - 450.00
     - -0.002
     - 2.2
     - 0.004
     - 2.06
   * - fast
     - 659.98
     - -0.019
     - 66.0
     - 1.66
     - 0.56

vmid has 25 us from mid_en to the first decision, so the slow settling leaves a wide margin. The
off current at fast is mostly leakage of the enable inverter.

Sequence bench
--------------

The logic_seq bench drives logic_if with clk at 100 kHz (first rising edge at 2.5 us) and rst_n
released at 15 us, each through 1 kohm with 20 ns edges. core_ok rises at 20 us, falls at 32 us
and rises again at 60 us, so the wait must restart. An ideal comparator reads the trial code back
from the kit-cell outputs d5..d0, compares it with K + 0.5 and is held on each rising lclk edge by
an XSPICE flip-flop, as the SR latch would hold it. The clock stops after 34 periods to show that
the state holds.

.. list-table:: logic_seq, tt, K = 37, schematic, after the wait change
   :header-rows: 1

   * - Final code
     - open (us)
     - search cycles
     - cal_done (us)
   * - 37
     - 172.5
     - 12
     - 322.5

The loop opens on the 12th edge after the second rise of core_ok (62.5 us), which is the two
synchronizer edges and the 10 of the wait, so the first rise left no count behind. The run showed
six lclk pulses and seven rst1 pulses, and cal_done still high with the clock stopped. The runs of
the first cut (K = 37 and 26 at tt, K = 37 at slow and fast, K = 0 and 63 at tt) ended on their
codes with the 3-cycle wait and have not been repeated.

Logic bench
-----------

The logic bench (bench logic) compiles sar_control with Verilator and drives it from a C++
testbench in steps of 0.1 us, with clk at 100 kHz. A reference model in the testbench steps the
sequence table on every rising edge and makes its own comparator calls, and every output of the
RTL is compared with it at every step once the first reset has been seen. A behavioural latch
fires on the falling edge of clk while latch_en is high, reads code and half at that moment and
drives dec after a set delay. Until then dec keeps the previous decision, as the SR latch does.

The comparator works in DAC steps on the offset before trim, o, which is V(+in) - V(-in) of the
closed loop at code 100000 with the half unit parked (the figure offset_before_mv of powerup).
The output is above vmid, and dec = 1, when

    (code - 32) - half/2 - o > 0

because raising the code raises out and the steered half unit lowers it by half a step (see
Amplifier, trim DAC and calibration switches). dec = 1 clears the trial bit in the RTL, so the
search ends on floor(o + 32.5), the nearest code, and a positive offset ends above code 32. The
whole circuit agrees: fast sample 15 of the 100-sample power-up had +1.199 mV before trim and
ended on code 34, slow sample 94 had -0.883 mV and ended on code 28 (see Design-review runs).

.. list-table:: Cases of the logic bench
   :header-rows: 1

   * - Group
     - Cases
     - Stimulus
   * - Every code
     - 64
     - o = code - 32, so every code is the expected result once
   * - Quarter-step sweep
     - 261
     - o from -32.5 to +31.5 steps in quarter steps, and two points beyond each end, which must
       saturate at code 0 or 63
   * - Late comparator
     - 64
     - dec 2 us after the fire, o a quarter step above each code, dec starting at 0 or 1
   * - Unknown start
     - 16
     - Verilator's random start values (``--x-initial unique``) with seeds 1 to 16 and a random
       dec. Odd seeds hold rst_n low from power-up, even seeds run three cycles unreset first.
   * - core_ok drops
     - 26
     - core_ok low for 1 or 3 cycles after each edge from 3 to 14, a low pulse between two
       edges, and a drop during the search, which the state machine ignores
   * - Reset in every state
     - 62
     - rst_n asserted after every edge from 2 to 32, in the high and in the low half of clk,
       held for 1.5 cycles, then a whole calibration
   * - Unused state codes
     - 124
     - code 6 or 7 loaded into the state register after every edge from 2 to 32, in the high and
       in the low half of clk, then a recovery and a whole calibration

In these cases core_ok first rises before edge 3, the loop opens on edge 14 and cal_done rises on
edge 29. Every case checks:

- every output against the reference at every step,
- rst1 = 0, half = 1, sel = 1, loop = 0, cc = 0 and mid_en = 1 at each latch fire,
- six fires after the last reset or recovery and cal_done high at the end,
- the final code against floor(o + 32.5), saturated at 0 and 63,
- a residual (code - 32 - o) within half a step for every offset inside the range,
- after a load of an unused code, the code in the state register, and WAIT after the next
  rising edge.

The bench writes the state register through a Verilator configuration file
(benches/logic_bench.vlt), which makes only state public_flat_rw, so the RTL holds nothing for
the bench. The reference model returns to its wait step with the reset outputs on the edge after
the load. Fires before that edge belong to the abandoned calibration and are not counted.

A check counts once a case in the figure failures. The bench also fails if no seeded case starts
away from the reset values, because the unknown start would then test nothing. All 16 did.

.. list-table:: logic, commit 4a9866e
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - failures
     - 0
     - logic_failures, at most 0
   * - cases
     - 617
     - logic_cases, at least 64

A run takes 11 s, the Verilator build included. On commit 1621507, with 493 cases, the bench was
also run on copies of the RTL with five slips, and each one failed it:

.. list-table:: Slips tried on copies of the RTL
   :header-rows: 1

   * - Slip
     - failures
   * - wait counter not cleared while the synchronized core_ok is low (the planted fault wait_count)
     - 18
   * - decision applied to the next bit instead of the trial bit
     - 1450
   * - half unit not steered during the search
     - 1246
   * - decision registered on the first edge of a bit, before the latch fires
     - 1122
   * - second close step skipped
     - 493

The planted fault wait_count fails 18 checks, all in the core_ok cases with drops after edges 3 to
11. A later drop comes too late to shorten the wait, because the synchronizer delays it past the
open edge. On commit 4a9866e it still fails the same 18 checks.

Five slips in the recovery were tried on copies of the RTL of commit 4a9866e, and each one
failed the bench:

.. list-table:: Slips in the recovery
   :header-rows: 1

   * - Slip
     - failures
   * - no recovery (the unused codes hold until rst_n)
     - 667
   * - wait counter not cleared by the recovery
     - 336
   * - trial bit not set back to the MSB by the recovery
     - 271
   * - cal_done not cleared by the recovery
     - 16
   * - no case item for DONE, which then falls into the recovery
     - 2443

Reset test
----------

The reset test (bench reset) runs sar_control in Icarus, where every flop starts at X. A fixed
comparator (dec = 1 above code 37) answers on the falling edges of clk. The test asserts rst_n
after every edge from the release of the previous reset to five edges past cal_done, once in the
high and once in the low half of clk, and reads the 14 output bits at once and again after two
clock edges with rst_n still low. Every bit that is X or Z counts in unknown_bits, and every bit
read in checked_bits.

The test must be able to see an X. Before the first reset all 14 outputs are X, and one search
run on unknown decisions (dec = X) leaves 3 unknown code bits before its reset. The test fails if
either count is zero. It also forces the unused state codes 6 and 7 and asserts rst_n before the
next edge, which would return the state machine to WAIT. The test fails unless rst_n has been
asserted in all 8 codes.

.. list-table:: reset, commit 4a9866e
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - unknown_bits
     - 0
     - reset_unknown, at most 0
   * - checked_bits
     - 2072
     - reset_checked, at least 8
   * - wrong_bits (bits unlike the reset values)
     - 0
     - printed
   * - unknown_before_reset, unknown_cleared
     - 14, 3
     - printed
   * - states_reset
     - 8
     - printed

The test takes under a second. It targets module sar_control, not the cosim wrapper, whose
initial block exists only for d_cosim.

Flow
----

The flow bench (bench flow) runs sar_control through the kit's stock OpenROAD-flow-scripts flow
for ihp-sg13g2, to finish, in a work folder of its own under the bench's run folder. The
settings are in flow/config.mk and the constraints in flow/constraint.sdc.

.. list-table:: Flow settings
   :header-rows: 1

   * - Setting
     - Value
   * - Synthesis
     - Yosys with read_slang, top sar_control
   * - Corners
     - slow (sg13g2_stdcell 1.08 V, 125 C) and fast (1.32 V, -40 C), the kit's Liberty
   * - Clock
     - clk, 10 us period, uncertainty 0.5 ns for setup and 0.1 ns for hold, transition 0.5 ns
   * - Inputs
     - rst_n and core_ok 0 to 2000 ns after the rising edge, dec 0 to 2000 ns after the falling
       edge, driven by sg13g2_buf_1
   * - Outputs
     - 0 to 2000 ns before the rising edge, 10 fF load
   * - Derate
     - 0.95 early and 1.05 late on cell and net delays
   * - Floorplan
     - die 150 x 150 um, core 20 to 130 um, placement density 0.6
   * - Routing tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
   * - Clock tree
     - cluster size 8, buffer distance 100 um
   * - Repair after the clock tree
     - SKIP_CTS_REPAIR_TIMING = 1, and POST_CTS_TCL reads the SDC again and repairs both
       corners with a hold margin of 0.1 ns
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2 only
   * - Threads
     - 2

Hold is checked on a single clock edge, so jitter drops out of it, and we give it 0.1 ns of
uncertainty against 0.5 ns for setup. The derate covers the variation of the skew.

After the flow, flow/report.tcl loads the routed design (6_final.odb) with both Liberty corners,
the flow's final SDC and its extracted SPEF, and writes setup and hold reports at each corner.
Each slack is the worst over the path groups of its report, the asynchronous group (recovery and
removal of rst_n) included. The derate is read back from an SDC that the timer writes after
loading, and the violations are the detailed router's final count.

.. list-table:: flow, commit 4a9866e
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Setup slack
     - 2998.46 ns
     - 2999.08 ns
   * - Hold slack
     - 0.3670 ns
     - 0.0958 ns

The flow ends with 0 violations after detailed routing and a derate of 5 %. The design has 200
cells and 3043 um² without fill. These include 29 flops, 9 clock buffers and 46 buffers that
the flow added, 17 on the ports, 17 for hold and 12 during placement. The worst setup
path runs from dec, which arrives 7 us after the rising edge, and the worst hold path at fast is
half, which feeds back to itself. The bench takes 72 s wall on 2 threads.

Synthesis keeps the binary state code and with it the recovery from codes 6 and 7 (see State
machine). The same flow on commit a24263e, before the recovery, re-encoded the state one-hot
and gave 156 cells, 2812 um² and 31 flops.

rst_n is released without regard to clk. The first edge after a release changes only the first
synchronizer flop, because every other flop is loaded with its reset value again in WAIT. A
release close to an edge therefore cannot leave the state split, and the recovery and removal
checks of rst_n are not binding.

Design failures
---------------

- vlnggen names its library after a source ending in .v and gives any other source an empty
  stem, so rtl/sar_control.sv built a hidden file ".so". The build now compiles a link named
  sar_control.v in build/cosim.
- The compiled model starts every flop at zero and sees no reset edge at time zero, so loop and
  cc stayed low until the first clock edge. The cosim wrapper now loads the nonzero reset values
  in an initial block. The synthesised module is unchanged.
- A comment beginning with the word Verilator is read as a pragma and stops the build. It was
  reworded.
- The first latch (tail 1/0.13 um, input pair 1/0.5 um) decided +10 mV for -10 mV at tt. The clock
  edge kicked both inputs by about 160 mV through their 1 Mohm sources, and the differential part
  exceeded the overdrive. We halved the input pair and limited the tail current.
- A long clocked tail switch (0.3/4 um) bootstrapped the tail node to 3.3 V at fast on the clock
  edge. The tail is now a minimum switch under a long limiter whose gate is on vdd.
- With nand gates on the comparator outputs, the input load of the SR latch changed with the
  stored bit and the latch read every input as positive at fast. Kit inverters now load both
  outputs equally and feed a NOR latch.
- The first mid tap (diodes 0.5/20 um) drew 86 nA at tt and 178 nA at fast. The diodes are now
  0.3/36 um.
- Some mismatch samples of powerup stopped with "Timestep too small" at a clock edge (tt sample 1
  at 170.007 us in the first runs). ngspice's debug output showed NaN on nearly every node.
  ngspice's transient loop starts a retry from the last Newton iterate, not from the last
  accepted solution, so a NaN from one bad iterate stays through every retry down to the smallest
  step. The last accepted point lay 6.6 ns into the edge, before the kit buffer on clk switched,
  so the failing step was the one that carried the buffer, the bridge event and the logic's
  outputs. Simulator settings only moved the stop to another edge or sample. Trapezoidal
  integration stopped tt samples 2 and 7, a largest step of 100 ns or a 1e14 ohm shunt on every
  node stopped tt sample 1 at an earlier edge, and a 1e12 ohm shunt stopped tt sample 9 and slow
  sample 10. A counted PULSE in place of a clock gated by a behavioural source stopped tt
  sample 2, and the counted PULSE stayed. The bench now holds an idle PWL source with vertices
  2 ns apart over the first 40 ns of every clock edge, so ngspice lands on short steps there. With it all 33 runs of powerup on
  commit 42c384a went through. The waveform is now written with 15 digits of time, because with
  10 digits two of the closer points printed the same time and the post script stopped.
- The pin nets clk and rst_n carried no wire load. They now carry the 5 fF of a net between blocks.
- The loop opened 40 to 50 us after core_ok, while the closed loop was still settling. At tt the
  input V(+in) - V(-in) fell from 6.8 to 3.2 mV across the window in which the offset before trim
  was taken, against -0.14 mV settled, and G was held with the core current 3 % above its final
  value. The wait is now 10 cycles after the synchronizer, the offset before trim is taken over the
  4 us before the open edge, and the row open_settled bounds the input at the earliest open edge.
- The wait counter kept its count when the synchronized core_ok fell, so a short core_ok pulse
  shortened a later wait by one edge in an Icarus run. The counter is now cleared while the
  synchronized core_ok is low. logic_seq drops core_ok for 28 us after a first rise to show it.
- The first start-up compared the sense copy with a thick-oxide sink of 8 to 86 nA over the
  corners, so core_ok rose at about 5 % of the core current at slow. It is now a PTAT replica of
  the core (see Start-up detector).
- The first replica used 5/2 um units at about 10 nA. Its diode sat at 48 mV, under 2 VT, where the
  drain term of weak inversion matters, and the threshold fell to 0.28 of the final current at tt.
  The units are now 1/10 um.
- A replica with the resistor in the diode leg and the one-unit device on det read the
  zero-current state as running at ss, 0 C, because the NMOS off current beat that of the PMOS
  copy. A pull-up gated by core_ok cured it but made a latch with a second DC state at zero
  current. The present replica has four units on det, so the NMOS leakage holds det low with no
  core current at every corner.
- The first logic bench checked the analog state at every latch fire, also before the first reset
  of an unknown start, when the state machine may fire from any state. Six seeded cases failed.
  The check now starts with the first reset, as the comparison with the reference does.
- The first flow report took the slack of the first path group printed, which was the recovery
  of rst_n (7997 ns) and not the dec path (2998 ns). The figure is now the worst over all groups.
- With 0.5 ns of clock uncertainty on hold as well, the flow found 76 hold violations after the
  clock tree and added 89 hold buffers (230 cells in all). The hold uncertainty is now 0.1 ns,
  which leaves 17 buffers after the clock tree and 159 cells.
- The first recovery sat in the default branch of the case statement, where DONE, which had no
  item of its own, also landed. The state machine left DONE on the next edge and calibrated again
  and again, as an Icarus run of a generic Yosys netlist showed. DONE now has an empty item.
- With the recovery in place, Yosys still re-encoded the state one-hot and dropped the branch of
  the unused codes. In an Icarus run of that generic netlist a state with no bit set stayed there
  with no calibration, and one with two bits set stuck with cal_done high. The state register now
  carries fsm_encoding = "none".
- The reset test asserted rst_n two edges after it loaded codes 6 and 7, when the state machine was
  already back in WAIT, so states_reset fell to 6 and the test failed. It now asserts rst_n before
  the next edge.
