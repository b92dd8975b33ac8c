======================================================================
Temvor: photodiode transimpedance front end for time-of-flight sensing
======================================================================

1 Description
=============

Temvor converts the current of a 0.5 pF photodiode into a differential voltage for a
converter with 1 pF inputs. In its first gain range it gives 68 dBOhm to 74 dBOhm of
transimpedance over more than 770 MHz with 86 nA to 132 nA of input noise, and in its second
range 55 dBOhm to 63 dBOhm over more than 1.1 GHz, from a 1.62 V to 1.98 V supply, on SKY130.

The input stage is a self-biased current-reuse inverter held at its trip point by a res_high_po
feedback resistor, so the NMOS and PMOS transconductances add for one bias current. A full-size
replica of the input stage sets the reference level, an nfet_01v8_lvt differential pair makes the
signal differential, and two NMOS source followers drive the converter inputs. A DC-restoration
loop senses the outputs and sinks the average photocurrent at the input, so the outputs stay
balanced from 0 uA to 50 uA of average photocurrent and every offset is removed below a few
tens of kHz. A switched branch in parallel with the feedback resistor selects the second range,
and a clamp across it holds the input's gate oxides within their rating for returns of up to
5 mA. A small gain-select logic block on its own supply changes the range only at frame
boundaries and says when the chain has settled after a change (section 9).

.. code-block:: text

                vdd                                                        vdd
                 |                                                          |
    in --+--[tia_core]--- tia_out --+                              +--[out_buffer]-- outp -- 1 pF
         |  Rf || (sw + Rf_lo)      +--[postamp]-- pa_p -----------+
    0.5 pF  clamp in to tia_out     |   lvt pair   pa_n -----------+--[out_buffer]-- outn -- 1 pF
    + Iph   [tia_replica]--- ref ---+                              |        |
         |   full copy, 0.5 pF,                                    |        |
         |   10 or 40 uA sink       lo (1: second range)           |        |
         +----<---- sink ----[restore: two-stage Miller OTA]--<----+--------+

A photocurrent into ``in`` pulls ``tia_out`` down, and ``outp`` then rises above ``outn``. The
replica carries a fixed 10 uA sink, so the loop's own sink carries about 10 uA with no
photocurrent and can also give back up to that current. With ``lo`` high, a transmission gate
joins three Rf units (533 Ohm) in parallel with Rf, in the core and the replica alike, and the
replica's sink rises to 40 uA, so the standing current keeps the same multiple of the
input-referred mismatch. The TIA core, the replica, the post-amplifier and the range inverter
form the drawn cell ``core``. The restoration loop and the followers are
schematic blocks.

2 Pin description
=================

The top level ``temvor`` has the following pins. The bias currents flow from the supply into
the pins.

=========== =========== ==========================================================
Pin         Type        Function
=========== =========== ==========================================================
in          input       photodiode anode, photocurrent flows into the pin
outp, outn  output      differential output, each for a 1 pF load
vdd         supply      1.62 V to 1.98 V
vss         supply      ground
ib_tail     bias input  20 uA for the post-amplifier tail
ib_ota      bias input  5 uA for the restoration OTA and the replica's fixed sink
ib_buf      bias input  20 uA for the two followers
lo          input       range select, a CMOS level from vss to vdd: low for the first
                        range, high for the second
=========== =========== ==========================================================

``lo`` drives the gates of both range switches through a local inverter and must be held at a
rail. It may change only where a settling of the restoration loop is acceptable, because the
loop's sink steps by 30 uA at a change. In the IP it is driven by the gain-select logic, whose
own pins are given in section 9.

3 Operating conditions
======================

The figures of this datasheet are given over the conditions in the next table. The three
corners are the specification's.

================ ======= ======= ======= ======= ==========================================
Corner           Process Supply  Temp.   R and C Use
================ ======= ======= ======= ======= ==========================================
tt               tt      1.80 V  27 C    typical typical figures
slow             ss      1.62 V  -20 C   high    lowest bandwidth, largest transimpedance
fast             ff      1.98 V  85 C    low     lowest transimpedance, highest noise
================ ======= ======= ======= ======= ==========================================

The photodiode is 0.5 pF, each output carries 1 pF, and the average photocurrent lies between
0 uA and 50 uA. Six crossings of these ranges (fast at 1.62 V, slow with low passives, fast
with high passives, slow at 85 C, fast at -20 C with 1.98 V, and slow at 1.98 V and 85 C) were
run outside sign-off on the extracted core (``make crossings`` on commit 64c915e,
``doc/notes/corner-crossings.md``). Every locked row was met there. The supply sensitivity row
and the second range's noise were missed as at slow and fast, the lowest step between the
ranges, 10.71 dB, is at slow with low passives, and the clamp's highest oxide voltage, 1.853 V,
is at slow at 1.98 V and 85 C.

4 Electrical characteristics
============================

Every figure of this section is from ``signoff run signoff/temvor.toml`` (and
``signoff/core.toml`` for the core cell's own rows), with the core extracted (capacitance only)
and the restoration loop and followers simulated from their schematics. The tables are written
by ``make results`` from that run's figures.

.. include:: results.rst

The second range's noise exceeds its 300 nA at fast and stands in the open list with that
figure. Its input-referred density is flat at about 23 pA per root Hz above 10 MHz, set by the
post-amplifier pair's noise, referred through the core's lower transimpedance, and by the
390 Ohm feedback of the core and the replica (``doc/notes/second-range-noise.md``). The step
between the ranges spreads about 2 dB over the corners, because the switch's resistance at the
trip point grows about five times from fast to slow (``doc/notes/range-switch.md``).

The offset is the systematic one, the OTA's, which the model's ``offset`` takes from the restore
block. Over the 200 seeded mismatch runs at slow, with a separate draw for every drawn finger,
the offset has a sigma of 1.77 mV in either range and reaches 5.42 mV at most in the first range
and 5.41 mV in the second (the offset bench's runs in ``signoff run`` on commit 00f5664).

The supply sensitivity is missed at slow and fast in both ranges after three recorded attempts.
The replica's MIM input capacitor spreads with the process while the photodiode's 0.5 pF does
not, so ``ref`` stops following the supply gain of ``tia_out`` near 200 MHz. A supply with 5 mV
of ripple then adds up to about 200 nA of input-referred current at those corners, so the supply
ripple must stay under about 2.5 mV in that band to stay under the 100 nA noise floor.

The restoration loop's sink gate sits highest in the second range at slow with 50 uA, at 1.38 V
against 1.16 V in the first range (``gate_v`` of the loop bench in ``signoff sim
signoff/temvor.toml loop --corner slow`` on commit 4c3bda0), because the replica's sink adds
30 uA there.

4.1 Absolute maximum ratings
----------------------------

The next table gives the ratings that the overload bench covers. Beyond them the clamp no longer
holds the input's gate oxides within the kit's 1.95 V rating.

=========================== ================= ==========================================
Parameter                   Rating            Condition
=========================== ================= ==========================================
Photocurrent pulse into in  5 mA, 20 ns       either range, every corner
=========================== ================= ==========================================

The clamp is a diode-connected lvt NMOS from ``in`` to ``tia_out``. It stays off through the
second range's 150 uA full scale, and during a strong return it holds ``in`` within one gate
voltage of ``tia_out``, which the inverter pulls to vss. Returns of 0.5 mA, 1 mA, 2 mA and 5 mA
are run at every corner in both ranges, and the rows overload_gate and overload_recovery of
section 4 give the highest oxide voltage on ``in`` and the time for the outputs to come back
within 15 mV of their level. The clamp is closest to its rating at ss, 1.98 V and 85 C with high
passives, a crossing of the ranges outside the sign-off corners, where ``in`` reaches 1.853 V in
the first range and 1.738 V in the second on the extracted core (``make crossings`` on commit
64c915e, ``doc/notes/corner-crossings.md``).

4.2 Baseline after a return
---------------------------

A return leaves the restoration loop a charge to remove, so the outputs' level between pulses
moves for some microseconds after it, although the outputs themselves recover within a few
nanoseconds. ``make tail`` runs the overload bench's four returns (0.5 mA to 5 mA, 150 ns apart),
then 10 uA pulses every 1 us for 30 us, and the same pulses without the returns, at slow in both
ranges, and reads the difference of the two runs' levels between pulses. The next table gives
the figures of ``make tail`` on commit 64c915e (extracted core).

=============================================== ============= =============
Figure                                          First range   Second range
=============================================== ============= =============
Largest shift of the level between pulses       -5.03 mV      -2.02 mV
That shift against a 10 uA pulse                -10.2%        -14.4%
Time of that shift after the last return        0.4 us        0.5 us
Back within 1 mV after the last return          10.6 us       11.9 us
10 uA pulse amplitude against the AC figure     1.75%         0.32%
=============================================== ============= =============

The shift is negative, so a pulse that follows a burst of returns within about 10 us sits lower
by up to a tenth of a 10 uA pulse in the first range, and a seventh in the second, while its own
amplitude is unchanged. A system that sets a fixed threshold between pulses must space bursts of
strong returns by about 12 us, or allow for that shift.

5 Typical performance curves
============================

The curves are made by ``make plots`` (``doc/plots.py``) from the run folders of the sign-off run
named in section 4. The noise, pulse and loop curves are those of the first range.

.. figure:: plots/transimpedance.png

   Transimpedance against frequency at the three corners, 0 uA, in the first range (solid) and
   the second (dashed) (extracted core).

.. figure:: plots/noise.png

   Input noise current density at the three corners, 0 uA (extracted core).

.. figure:: plots/pulse.png

   Response to two 10 uA photocurrent pulses of 20 ns at tt (extracted core).

.. figure:: plots/loop.png

   Gain and phase of the restoration loop at tt, 0 uA and 50 uA (extracted core).

6 Behavioural model
===================

``model/temvor.va`` is a Verilog-A model of the whole chain for long pulse trains, photocurrent
steps and sweeps, and range changes. It is compiled with OpenVAF and loaded into ngspice with
``pre_osdi``, and has the pins of ``temvor`` in the same order, ``lo`` included, so it replaces the
transistor chain in a deck.

The model holds the following parts:

- the shunt-feedback inverter as an amplifier of gain ``a0`` with one pole ``fa``, the feedback
  resistance ``rf`` with ``cf`` across it and the input capacitance ``cin`` that the photodiode
  sees, so the pole pair of the input stage moves with the photodiode's capacitance as the
  transistors' does
- the post-amplifier as a signed gain ``gpa`` with a pole pair (``fpa``, ``qpa``) and the
  pair's compression as a tanh limit ``vmax_pa``, and the followers as a gain ``gf`` behind
  ``rout`` with their own ``cout``, centred on ``vcm``
- the restoration loop as the OTA's gain ``a_ota`` with two poles, a slew limit in each
  direction (``slew_up``, ``slew_down``, the OTA's tail current into its Miller capacitor) and
  the sink's law ``sink_is * ln(1 + exp((vg - sink_vt) / sink_vs))^sink_p``, so its high-pass
  corner follows the average photocurrent and its recovery from a large step follows the
  chain's
- noise sources for the input current (white and flicker), the inverter's input voltage (which
  gives the rising part through the input capacitance), the sink (growing with its current) and
  the OTA's input
- the output offset ``offset``, the OTA's systematic offset, and its mismatch ``offset_sigma``
  times a draw ``offset_draw``, zero by default.

The pin ``lo`` selects the range as the chain's does. The model follows it through a weight
``0.5 (1 + tanh((V(lo) - V(vdd) / 2) / lo_width))``, because OpenVAF's ``transition()`` is
wrong. Every parameter of the inverter (``vin0``, ``rf``, ``a0``, ``fa``, ``cin``, ``cf``), the
pair's limit, the balance current ``i_balance``, the idle current and the input noise have a
second-range twin with the suffix ``_lo``, and the weight blends each pair (the feedback as a
conductance, since the branch lies across Rf). The balance current steps from about 10 uA to
about 40 uA, as the replica's sink does, while the sink's gate keeps its level, so a range
change reaches the loop as a 30 uA step that it settles, as in the chain. ``lo`` only senses
its voltage and loads nothing, so it must be driven.

The bias pins are loaded by resistors that give the chain's pin voltages at the nominal bias
currents, and the supply pin draws the chain's idle current. Apart from the pair's compression,
the sink's law and the slew limit the model is linear, and it does not model the supply,
start-up from a supply ramp, the OTA's output rails or the overload clamp.

Its parameters are fitted at each corner by the sign-off bench ``model``
(``measure/model_bench.py``) into one card, from block simulations of the signed-off cells. The
core block is the extracted core with the followers and the OTA's inputs as loads and a DC-only
sink that balances its outputs, run with ``lo`` low and with ``lo`` high. A slow photocurrent
ramp on it gives the pair's compression. The follower block drives the followers at the core's
output level. The restore block sweeps the sink's current against its gate through a DC-only
servo, whose level at balance gives ``offset``, and steps its input by 0.2 V each way for the
slew. The fitted card is written to the run folder as ``model.spice``. The bench then compares
the model and the chain in one ac deck and in one step deck (0 to 50 uA of ambient photocurrent
with 200 ns edges, and back), in the range it is run in. ``model_zt`` and ``model_settle`` judge
the first range and ``model_zt_lo`` and ``model_settle_lo`` the second, on the same card.

.. include:: model.rst

The deck's sweep is coarser than the ac bench's, so the chain's bandwidth can read a few MHz off
section 4. The model's noise reads above the chain's by up to 4% in the first range and up to
11% in the second, because its sink and OTA noise are fitted as white and
flicker parts, and the sink's noise line is fitted between 10 uA and 60 uA, where the second
range's sink runs from about 40 uA to about 90 uA. Without its slew limit the model came back
from the step 15% too soon (``doc/notes/model-step.md``).

The planted fault of the model bench (the second follower biased from ``ib_tail``) leaves every
block as it is. In ``signoff run`` on commit 00f5664 it moved the chain 1.31 dB to 1.98 dB away
from the model over the three corners, so ``model_zt`` fails at every corner. In
``signoff sim signoff/temvor.toml model`` on a patched copy of commit 685e6ba it moved the second
range 1.04 dB to 1.16 dB, and the faulty chain never settled after the step, so
``model_settle`` had no figure there.

6.1 Long runs and noise
-----------------------

``make long`` on commit 4754af5 ran the model at tt on a seeded train of 10,000 pulses of 1 uA to
50 uA, on an average photocurrent swept from 0 uA to 50 uA, in the first range. The model reads
pulses up to 10 uA within about 2% of its midband transimpedance and compresses 40 uA to 50 uA
pulses by up to 7.3%, as the transistors' pair does. On the first 20 us of that train it reads
every pulse within 0.57% of the transistor chain and runs 55 times faster (one run each).

The model's noise sources act in ``.noise`` only, so a transient on it is noiseless unless a
noise current is added. ``make long`` sizes that current from the model's own ``.noise``: the
input-referred rms over 1 kHz to 200 MHz in each range, spread as a white current over that
band. Its samples are drawn with numpy from seeds named for each range, one a nanosecond with
nothing outside the band, and read by an XSPICE file source. In each range a train of 2,000
equal pulses of 20 ns then runs in that noise, 10 uA in the first range and 40 uA in the second,
and a threshold at half the pulse's amplitude looks for each pulse and for crossings between
them. The next table gives the figures of that run.

=============================================== ============= =============
Figure                                          First range   Second range
=============================================== ============= =============
Input noise from ``.noise``, 1 kHz to 200 MHz   99.8 nA       259.2 nA
Output noise from ``.noise``                    354.0 uV      223.2 uV
Output rms between pulses, in the run           375.7 uV      231.5 uV
Pulse amplitude over that rms                   101           152
Pulses found (threshold at half amplitude)      2000 of 2000  2000 of 2000
False crossings between pulses                  0             0
=============================================== ============= =============

The rms in the run reads 6% and 4% above the ``.noise`` figure, because the model's own noise
has part of its power below the restoration loop's high-pass corner, where the added white
current has little. ``doc/notes/model-long-runs.md`` gives the method and the run's other
figures.

7 Device stress
===============

The kit rates its 1.8 V devices at 1.95 V, below the specification's 1.98 V corner, so at fast
every device or junction held across the whole supply exceeds its rating in normal use, by
30 mV. In the chain these are the range inverter (one device always at abs(Vgs) = vdd, the other
at abs(Vds) = vdd), the gates of the range switches and of the replica's sink switch against
their bodies in the second range, the followers' drain-body junctions, the post-amplifier loads'
vdd ends against their bodies, and the n-wells on vdd and dvdd. Every cell of the gain-select
logic but its tie cell holds dvdd across some of its devices, so 22 of its 23 kit cells exceed
the rating there too, as every CMOS logic cell of the kit does at 1.98 V. No device exceeds
1.95 V at tt or slow in normal use.

The overload returns of up to 5 mA add up to 0.13 V: ``in`` kicks ``lo`` and ``lo_n`` past the
rails through the switches' gate capacitance, so in the second range the switches' PMOS gate-body
and the range inverter's PMOS reach 2.110 V at fast and 1.959 V at tt. ``lo`` is driven by the
logic's range flop, so the kick reaches the flop's output and the cells on ``lo``'s net, which see
up to 2.084 V at fast. The post-amplifier's ``pa_p`` overshoots the supply by 22 mV there. The
aging studies cited in section 10 rank stress by the RMS of the total drain-source and
gate-source voltages, which the table gives too. The table is generated by ``make stress`` on
commit 48cc5e0 and names its commit.

.. include:: stress.rst

8 Layout and area
=================

The drawn core is 64.2 um by 52.7 um, 3385.6 um2, with zero DRC errors in Magic and KLayout and
an LVS match (``signoff run signoff/core.toml`` on commit 00f5664, SIGNOFF PASS). It holds one
row of eight inverter fingers in the order dummy, C R R C R C C R, dummy (C the core, R the
replica, on one centroid), one row of seventeen res_high_po units holding Rf and Rf_lo of the
core and of the replica on one centroid with dummies, the two range switches side by side in one
orientation, the two clamps beside the input, the replica's 0.5 pF MIM with its fixed and
switched sinks in one row, the range inverter, and the post-amplifier pair as a cross-coupled
quad with interleaved loads.

The supply rails are sized for the fast corner, where the core and the replica draw about 5.9 mA,
at two thirds of the kit's average-current limits at 90 C. The finger row's rails are fed from
both ends and reach metal3 stripes that carry vdd and vss to the pins, and each width in
``layout/core.tcl`` carries its current beside it. ``make ir`` extracts the core with its wiring
resistance and solves its operating point at fast. On commit 29a4ab0 it reads a worst drop of
20.3 mV from the vdd pin to a PMOS finger's source and 31.4 mV from an NMOS finger's source to
the vss pin, against a goal of 10 mV. Most of it lies in each finger's own source contacts:
Magic extracts 585 Ohm for each contact to p diffusion, so a PMOS finger's source column of about
twenty contacts has 30 Ohm and drops about 20 mV at 0.7 mA, and the NMOS column drops more. Wider
rails do not change it. The core and the replica see the same rails, so the drop moves their
trip points alike.

.. figure:: plots/layout.png

   The drawn core (``layout/core.tcl``).

The restoration loop and the followers are not drawn yet. The whole IP is estimated at about
12,000 um2 in the next table. The estimate scales each undrawn block's device footprint,
W (L + 1 um) summed over its devices, by 2.07, the ratio of the drawn core's area to its own
footprint before the second range was added, and adds the Miller capacitors' 5000 um2 of MIM
with a fifth more for spacing.

=================== ================= ============
Block               Basis             Area (um2)
=================== ================= ============
core                drawn             3,390
restore, devices    528 um2 x 2.07    1,090
restore, MIM        5,000 um2 x 1.2   6,000
followers           716 um2 x 2.07    1,480
whole IP            estimate          11,960
=================== ================= ============

The MIM sits between metal 3 and metal 4 and can be placed over the OTA's devices, which would
bring the whole IP to about 8,800 um2.

9 Gain-select logic
===================

``gain_select`` (``design/gain_select.sv``) decides when the range changes. It takes a range
request from the system at any time, passes it through a two-flop synchroniser, and loads it
into the range register only at a frame boundary, so a range never changes within a frame's
pulses. The register's flop drives ``lo`` with no gate after it, so ``lo`` cannot glitch, and
``range`` follows it through one buffer. Each change clears ``ready`` and restarts a settle
counter, and ``ready`` rises when the count of 4000 clocks (40 us at 100 MHz) ends. The block
runs on its own supply pins at the analog supply's level.

9.1 Pins and timing
-------------------

The block has the pins in the next table. ``lo`` connects to the pin of the same name on
``temvor``.

=========== =========== ==========================================================
Pin         Type        Function
=========== =========== ==========================================================
clk         input       system clock, 100 MHz
rst_n       input       reset, active low, asserted asynchronously and released on
                        the second rising clk edge after it rises
range_req   input       requested range, 0 for the first and 1 for the second,
                        asynchronous
frame       input       one-clock strobe at a frame boundary, synchronous to clk
lo          output      range select to the analog core, straight from the range flop
range       output      range in force
ready       output      high once the settle count has ended since reset or the last
                        change
dvdd, dvss  supply      logic supply at vdd's level, and its ground
=========== =========== ==========================================================

The block was placed and routed against the timing in the next table (``flow/gain_select.sdc``),
with a 5% early and late derate and 0.2 ns of setup uncertainty on the clock.

=============== ================================================================
Pin             Timing against the rising edge of clk
=============== ================================================================
frame           changes only from 0.1 ns to 2 ns after an edge
range, ready    valid at most 8 ns after the edge, into 10 fF
lo              settled within the cycle, into 0.1 pF (the core's range-switch
                gates and about 200 um of wire)
range_req       none, synchronised (held to one clock period of delay)
rst_n           none, synchronised on release (held to one clock period of delay)
=============== ================================================================

9.2 Range change
----------------

A change is asked for by setting ``range_req``. The synchroniser passes it after two rising
edges, so ``range_req`` must be set at least two clock periods, plus a setup time, before the
edge that samples the frame strobe at which the change is wanted. At that edge, if the
synchronised request differs from the range in force, ``lo`` and ``range`` change and
``ready`` falls. A request that is withdrawn before the strobe has no effect, and a request
taken while ``ready`` is low changes the range again and restarts the count.

At a change the replica's sink steps by 30 uA, and the restoration loop moves the output back to
its balance. The system should take no measurement until ``ready`` is high again. The count was
sized from the range bench's settling, from ``lo``'s edge to the last exit of outp - outn from
15 mV: over 30 seeded mismatch runs at slow it reads 20.97 us on average with a sigma of 2.77 us
and 26.28 us at worst (``make settle`` on commit ee847c2, ``doc/notes/settle-count.md``); the
40 us count lies about seven sigma above that mean. At 85 C with a 1.62 V supply the restoration
loop settles more slowly, and some mismatch samples are still outside 15 mV when ``ready``
rises, so there ``ready`` marks the end of the count and not a settled output. The row
range_settle holds every corner's settling under 40 us, and range_switch judges 10 uA pulses in
each range after a change to the second range and back, with the logic as the kit's cell
transistors (section 4).

9.3 Reset and power-up
----------------------

The block has no power-on reset, so ``lo`` is undefined until ``rst_n`` is asserted. The system
must hold ``rst_n`` low from power-up until dvdd is within its range. The reset needs no clock,
and within two flops' reset delay of ``rst_n`` falling it gives range 0, ``lo`` low and
``ready`` low, so the chain always starts up in the first range. The rows function and startup are run with the logic as transistors and ``rst_n`` held
low through the 10 us supply ramp. After ``rst_n`` rises, the reset is released on the second
rising clock edge, the count starts, and ``ready`` rises 4000 clocks later.

9.4 Implementation and verification
-----------------------------------

The RTL synthesises with Yosys (``make logic`` on commit 48cc5e0, the kit's tt Liberty) into 64
cells of sky130_fd_sc_hd, 18 of them flops (dfrtp_1), in 722 um2. That netlist runs as the cells'
transistors in the train, range and feedthrough benches, and in the gate-level reset test. The
stock OpenROAD flow for sky130hd places and routes the block from the RTL (``make flow``,
``flow/gain_flow.sh``) with ``CORNERS = slow fast``, which repair against the kit's
ss_n40C_1v60 and ff_100C_1v95 Liberty. The routed block's slack is read by OpenSTA with one
corner loaded at a time, with the parasitics of the routed nets. One parasitics extraction
serves both corners, because the platform's extraction rules have one nominal model, so only the
derate stands in for the wiring's spread.

The self-checking bench (row logic_bench) runs the RTL in Icarus through ngspice's d_cosim
beside the behavioural model, with ``lo`` driving the model's pin. It counts a failure for a wrong
value during or after reset, a range change away from a frame strobe or a change that did not
come, ``ready`` rising a clock early or late or not cleared by a change, ``range`` differing from
``lo``, and a 10 uA pulse in either range more than 10% off that range's transimpedance from the
model's own .ac. The reset test (row logic_reset) holds ``range_req`` and ``frame`` unknown or
toggling through reset, on the RTL and on the gate netlist with the kit's cell models, and
counts every unknown output bit from the first clock edge after ``rst_n`` falls. The planted
fault ``tests/faults/range_loads_every_clock.patch`` loads the range register on every clock,
and logic_bench catches it.

.. include:: logic.rst

With the clock running at 100 MHz and the analog idle, the clock reaches the chain through
``lo``, which moves between -3.7 mV and 2.8 mV with the clock edges through the range flop's
output (the feedthrough bench at tt in ``signoff run`` on commit d63e210), and couples into
``in`` through the range switches' gates. The row clock_feedthrough reads the
output's excursion that repeats with the clock, referred to the input by the midband
transimpedance (section 4). In that run the logic's supplies reach an ideal ground through their
own 1 Ohm and 1 nH, as the chain's do not, so coupling through a shared ground or the substrate
is not modelled.

10 Changes from the RF original
===============================

Temvor takes its input stage from a self-biased complementary current-reuse power amplifier in
65 nm CMOS that was built to study aging under DC and RF stress. The study's copy carries no title,
and it is cited here as the untitled study of that amplifier (section 2 describes it). That
amplifier is an NMOS/PMOS inverter of 180 um / 60 nm devices held at
its trip point by an external resistor, with an RC network for 50 Ohm matching from 300 MHz to
8 GHz. The changes are listed below with their reasons.

- A capacitive photodiode source replaces the matched RF input. The photodiode gives a current
  into 0.5 pF, so the stage is a transimpedance amplifier and the RC matching network is gone.
  Bandwidth is set by the shunt-feedback loop around the photodiode's capacitance, and noise by
  the two transconductances that the current-reuse inverter adds.
- The feedback resistor is on chip, a res_high_po array of one unit size. It sets both the trip
  point and the transimpedance. res_high_po keeps its temperature coefficient in ngspice, where
  res_xhigh_po loses it and can give a false operating point.
- A full-size replica of the input stage gives the reference level. The inverter's trip point
  moves with process, supply and temperature, and the replica follows it so the post-amplifier
  sees only the signal.
- A DC-restoration loop sinks the average photocurrent at the input. Ambient light gives up to
  50 uA of average current, which would move a DC-coupled stage off its trip point.
- The post-amplifier and the input stage use lvt devices, because a 1.62 V supply leaves little
  headroom for two stacked devices at their trip point.
- The supply is 1.62 V to 1.98 V, the specification's range, where the original ran at 1.2 V in
  its own 65 nm process. The kit rates its 1.8 V devices to 1.95 V, so at the 1.98 V corner a
  device held across the whole supply exceeds its rating (section 7).

The untitled study stressed the amplifier at a 2.8 V supply with up to 10 dBm of input for 30
minutes. It and "Aging in CMOS RF Linear Power Amplifiers: An Experimental Study" found the NMOS's
threshold voltage and mobility degrading more than the PMOS's (section 3 of the first, section
III.A of the second). The second proposed the RMS of the total Vgs and Vds as the measure of
combined DC and RF stress (section III.C), and found the current-reuse stage more robust than a
common-source one, because each device sees a lower Vds and the gain comes from both
transconductances (sections IV.B and V.A). In Temvor the signal is a few hundred millivolts at
most and the devices sit near half the supply, so the RMS voltages of section 7 lie close to
their DC values. In ``make stress`` on commit 82a7c68 the inverter's NMOS fingers carry 0.94 V of
RMS Vds and 0.93 V of RMS Vgs at tt (1.035 V and 1.022 V at fast), more than the PMOS fingers'
0.86 V and 0.87 V, because the trip point lies above half the supply. So here too the NMOS of
the current-reuse stage takes the larger stress. The replica's fingers carry the same voltages
within 2 mV, so an aging shift of the trip point appears in both, and the restoration loop
removes what is left. Of the amplifying devices the post-amplifier pair carries the most, 1.37 V
of RMS Vds at fast. The highest voltages of the chain are on the devices that sit across the
whole supply, up to 1.98 V at fast (section 7), against the kit's 1.95 V and the 2.8 V of the
stress experiments.
