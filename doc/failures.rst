Design failures
===============

Each entry is a failure met while the blocks were designed and the loop was closed, with its cause and the change that fixed it. Figures come from standalone ngspice probes of the schematic netlists unless the entry names a bench.

Ring and bias
-------------

Swing short of its target
   With a 32-fin input pair and the replica set 0.3 V below vdd, the ring's low level sat only 0.21 V below vdd, because the stage gain was soft and the ring ran near-sinusoidally. The pair was doubled to 64 fins and the replica target raised.

Restoring pair too weak to act
   A 2-fin lvt cross-coupled pair at about 0.15 V of gate drive gave 2 µS against a 400 µS load. It was changed to 32 fins of slvt, still below the load conductance at the lowest tail current.

Top band self-loaded
   Sixteen steps of 15% could not span the range, because band 15 ran at 13 GHz on device capacitance alone. A fixed capacitor across each stage output sets the top band.

Frequency sublinear in tail current
   The frequency went as I^0.56 to I^0.70 because the swing grew with current, which bent the tuning curve by about +12% and -10% against its chord. The swing target now tracks the tail current.

V-to-I slope tilt
   With the output taken on the control side of the degenerated pair, that side's output conductance tilted the slope by +8% to +28% at vlo. The output is taken from the reference side, whose drain voltage stays fixed.

Reference amplifier out of range
   With lvt masters the reference's mirror gate had to sit above what its amplifier could reach, so the forced node sat up to 88 mV high. The masters were changed to rvt.

Ring still running with the bias disabled
   A path through the pair and the degeneration resistor into vbn left 43 µA in each tail with ``en`` low. An enable inverter and a vbn pull-down were added.

Decoder port clash
   The thermometer line t8 is the band MSB itself, and a separate port for it joined it to the input. The ring level now wires band3 directly.

Initial condition ignored
   An ``.ic`` on a node inside a subcircuit was silently ignored, so the ring did not start in some probes. The start kick goes on the top-level outputs p0 and n0.

Bias collapsed under one mismatch draw
   Every bias device was a single instance, so one draw gave the reference amplifier a 59 mV offset, iref fell about 30%, and the ring at tt sat static at vlo (closed-loop bench at tt, seed 11). Every device that sets a current or a voltage became an array of separately drawn units, the pbias mirrors and amplifier loads were degenerated with resistors, and the reference amplifier now forces vmid instead of vlo, which makes a given offset 1.7 times smaller against iref.

V-to-I reference tail in weak inversion
   The 96-fin reference-side tail of the V-to-I pair moved the ring current 28% per 15 mV, because its current goes straight into the controlled part and the fixed part is a difference of two currents. It and its diode became eight 4-fin units with 0.15 V of degeneration, and the control-side tail got its own diode so that its source keeps headroom at vlo.

Reach lost with the degenerated tail
   With the degenerated reference tail, the reach with mismatch off fell to -17.9% and +16.3%. The degeneration resistor between the pair's sources was lowered from 27 kΩ to 23.5 kΩ, which gave -20.1% and +18.1%.

Replica loop multiplying mismatch
   The replica load sits in saturation at the low level, so a 15 mV offset in a single replica tail moved vbp by 24 mV and the frequency by 22%. Replica and ring tails and loads are now built from the same separately drawn units, with symmetric loads and a resistor-set replica current. A variant with a 1.5 kΩ resistor beside each triode load in ring and replica, 180 Ω of tail degeneration and eight vbn diode units cut the spread of the first loads to 8%, but it bent the local slope to 0.81 to 1.15 of the chord and left ss_hot short of 4 GHz in the top band, so it was not adopted.

Where the spread comes from
   A 15 mV shift on every device of one group, mismatch otherwise off, gives each group's share of the spread as the frequency change over the square root of its device count (band 11 at vmid, tt, standalone probes of the schematic before the V-to-I was thinned). The swing amplifier's inputs give 1.6% a side and its loads 0.8% and 0.9%, the ring's vbp loads 1.8% and diode loads 0.6%, the replica's vbp and diode units 1.7% and 1.2%, the V-to-I's servo inputs 1.1% a side and its followers and tails 0.55% to 0.7% each. The ring's pair, tails and restoring pair give 0.4% together, and the pump reference moves the ring by nothing. These shares add to 4.4% in quadrature (the V-to-I's output mirror and servo loads were not run), against 3.94% over seeds 1 to 9 on the same circuit.

Stopped enable rework
   A half-finished variant fed the iref mirrors and the V-to-I's fixed-current resistor and servo loads through enable switches, and set the replica resistor to 1.8 kΩ. Its operating point did not converge at seed 7, and its first six draws spread by 5.9% (spread bench at tt, schematic) against 3.94% for the committed circuit, so it was dropped and the committed circuit kept as the base.

Band decoder too slow for the band table
   The pseudo-nMOS decoder with 1 MΩ pull-ups left on3 at 0.485 V 180 ps after the code went from 1 to 2 (the decoder alone at tt, as the oscillator runner reads its table), because the skewed input edges pull the line low for a moment and the pull-up then recharges it slowly. Pull-ups of 300 kΩ, 120 kΩ, 100 kΩ with 2-fin pull-downs, 80 kΩ with 4-fin pull-downs and 90 kΩ with 4 fins in the deepest stack each still missed at one corner, either on the recovery at ss_hot or on the low level of the four-device stack at ff_hot. The static CMOS decoder of 110 devices is back, and it reads every code at every corner.

Swing amplifier thinned too far
   To save 24 devices the swing amplifier was cut to 16 input and 8 load units a side with the same degeneration voltage. Over seeds 1 to 7 at tt the spread rose to about 7%, because this amplifier's offset moves both the replica current and the swing. It is back at 24 and 12 units a side.

V-to-I thinned to eight units
   To bring ring, bias, banks and decoder toward 450 devices, the V-to-I's followers, feedback and output mirror units went from 16 to 8 and its tail stacks from 4 to 2, each unit twice as wide with half the degeneration resistance, so the nominal point is kept. This saves 40 devices and leaves 470 in ring, bias, banks and decoder. The spread over seeds 1 to 9 at tt is 5.3% (spread bench, schematic), within the 6% row but closer to it than the 3.94% before.

Local slope low at vlo at the cold corners
   In band 8 the local slope over the vlo-to-vhi chord is lowest at vlo: 0.980 at tt, 0.955 at ss_hot (at vhi), 0.940 at ss_cold, 0.950 at ff_cold and 0.957 at ff_hot (fits through five points, mismatch off, standalone probes of the schematic). The frequency rises more slowly at low tail current, where the restoring pair weighs more against the load. V-to-I followers of 192 fins a unit, with the vmid followers scaled to the same density, gave 0.945 at ss_cold, and followers of 64 fins gave 0.925, so the follower's own compression is not the cause. The 128-fin followers stay, and ss_cold misses the ±5% of the architecture by one point.

Operating point lost at one control voltage
   At ff_cold the runner's operating point of the macro at vctrl = 0.2887 V failed (gmin stepping, source stepping and the transient start all gave up), while 0.2888 V and eight other points from vlo to vhi converged. The committed circuit converged there but failed at vlo itself. The point at which it fails moves with any change of the netlist, so it comes from the starting-guess-free solve of the whole ring rather than from one block.

Pump reference spread
   The current at iref_cp spread by 5.3% sigma over seeds 1 to 20 at tt (5.10 µA mean). With one group drawn at a time, the four pMOS output units gave 3.58%, the eight masters 2.36%, the reference amplifier's ten input units a side 2.45%, its eight degenerated loads 1.81% and its tail 0.22% (standalone probe of the reference leaf, the ladder and a copy of the pump's input diode, schematic at 8d5cfd6). A mirror of degenerated units would have needed about a hundred units a side, because the copies' drains sit at the pump's diode (0.369 V at ss_cold, 0.379 V at ff_cold). The mirror was replaced by a source that holds 0.35 vdd across a 48.2 kΩ resistor from vdd, in series with four 4-fin nMOS pass devices into the pump's diode. The resistor's lower end is held at a 0.65 vdd divider tap by an amplifier of 24 nMOS input units a side with degenerated pMOS mirror loads, whose output drives the pass gates. The pass device's offset is inside the loop, so only the amplifier's offset counts (1.42% from the inputs, 0.50% from the loads and 0.12% from the pass devices at tt). The reference now spreads by 1.58% at tt, 1.53% at ss_hot, 1.36% at ss_cold, 1.52% at ff_cold and 1.18% at ff_hot, with means of 5.03, 4.06, 3.87, 6.57 and 6.85 µA, within 1.2% of the mirror's (same probe, schematic at 9924f23). The pass gate needs about 0.56 V at ss_cold, so the pass devices are 4-fin slvt units. With 2-fin units the amplifier's finite gain left the forced node 12 mV high there, and with 4-fin units it is 8.7 mV high at ss_cold, 6.1 mV low at ff_hot and within 4 mV at the other corners (mismatch off). The leaf went from 47 to 69 devices.

V-to-I as a flipped follower without its servo
   With the servo removed and M14's gate taken straight from d2, M2's current came from R8 alone, so it fell as d2 rose with M14's current. The V-to-I gave 0.61 of its design gain at ss_hot, and the loss grew at low current, where 1/gm of M14 weighs more, so the slope would have moved with vctrl (standalone .noise and operating-point probe of the noise bench's bias deck, ss_hot, seed 11). The servo stays, with more current.

Separate filters on vmid
   A 200 kΩ and 4 pF filter on vmid inside the V-to-I and another inside the swing amplifier cut the ladder's noise, but each resistor's own noise near 1 MHz, where the capacitor shunts it only a few times, gave 1.2 ps through the amplifier. With vmid unfiltered into both, the ladder gave 1.7 ps, because the V-to-I and the swing target then answer the same vmid noise with different gains instead of cancelling most of it (same probe). One 1 MΩ and 10 pF filter in the ladder now feeds both (``vquiet``), and a second one filters vtap for the V-to-I's servo.

Tail bias filtered through a resistor
   A 100 kΩ resistor between ``pamp`` and the swing amplifier's tail gates, with 1 pF to vdd, put the resistor's noise on a tail that now copies the bias diode about 300 times, and it reached vbp through the amplifier's unbalance (142 Hz/√Hz of frequency noise at 1 MHz, same probe). A 20 pF capacitor from ``pamp`` to vdd alone filters the diode instead.

V-to-I output mirror out of room at ss_cold
   With 11.5 kΩ of degeneration the M14 units dropped up to 0.23 V, more than s2 (0.18 V at ss_cold) leaves them, so M14 ran in triode while M15 did not, and the output copied M14 by more than its unit ratio: Kvco came out 13% high at ss_cold (same probe). The degeneration is 5 kΩ, and a cascode M18 at the density of M2 holds M15's drain at M14's drain voltage, so the two match at every corner.

Servo loop ringing near 3 GHz
   With the servo at sixteen times its first current and 50 fF on its output, its loop rang: at tt ``vbp`` oscillated between 0.14 and 0.35 V at 2.7 GHz, band 8 at vmid read 4.10, 3.60 and 3.95 GHz in three runs, and the oscillator bench stopped (oscillator bench at bd46eda, tt, seed 11). An .ac of the bias deck from vctrl peaked at 9.7 at 3.2 GHz at tt. 2.5 pF on the servo output leaves a peak of at most 1.06 over the corners and vlo to vhi, with the response at half power above 350 MHz (same .ac probe at each corner's header).

Servo pole slowing the control path
   With 2.5 pF alone on the servo output, the model bench fitted the control path at 0.33 ns of delay and a 0.93 ns pole at ss_hot, against the 0.6 ns the plan allows (model bench at 3dc46c0, ss_hot, seed 11). A 250 Ω resistor in series with the capacitor adds a zero: the .ac from vctrl then shows no peaking at tt, ss_hot, ff_cold and ff_hot at the ends of the control range, and half power above 1.5 GHz at ss_hot (.ac probe of the bias deck at each corner's header).

Bias still settling during the calibration counts
   The logic raises ``en`` and starts the band search 32 reference cycles later, but the swing amplifier's tail bias ``pamp``, a 2-fin diode on 100 kΩ into 20 pF that starts near 0.6 V with ``en`` low, still stood 180 mV above its settled 0.41 V at the search's first window at tt and 6 mV above it at the trim's first count, 1.3 µs after enable (207 mV and 38 mV at ss_hot). ``vquiet``, 1 MΩ into 10 pF, was pulled 1 to 3 mV low by its gates as the bias turned on and still stood 2.4 to 2.6 mV low during the trim at tt, 0.9 to 1.1 mV low at ss_hot. The ring counted 3.58% fast at the search's first window at tt, 7.08% at ss_hot, 1.28% at ss_cold, 1.48% at ff_cold and 5.51% at ff_hot, and the trim's windows read -0.91% and -0.73% at tt, +1.09% and +0.11% at ss_hot, -1.47% and -0.91% at ss_cold, -1.64% and -1.04% at ff_cold and -0.20% and -0.28% at ff_hot (start bench at c6f3a6a on the circuit of 6cb0c9e, seed 11, schematic), against 0.3%. The sequencer now holds a new macro input ``settle`` high through the bias settle. The tail bias comes from eight diode units of 8 fins at the old diode's density through a 14.5 kΩ filter resistor, which a transmission gate of 48 + 48 lvt fins bypasses while ``settle`` is high, and a gate of 8 + 8 lvt fins ties ``vquiet`` to ``vmid`` meanwhile. The windows then read at most 0.045% at tt, 0.128% at ss_hot, 0.049% at ss_cold, 0.057% at ff_cold and 0.067% at ff_hot (start bench at c62e52d, seed 11, schematic; the guide Bias start-up and start bench, section Results).

Boost leg beside the single tail-bias diode
   A switched leg of diode units at the single diode's density, on beside it while ``settle`` is high, would charge ``pamp`` quickly but leave it at the mean of all the diodes' offsets, and once the leg opens ``pamp`` relaxes to the single 2-fin diode's own voltage with the node's time constant, 0.13 to 0.44 µs over the corners. That diode's offset alone is 15 mV σ. Near its settled value ``pamp`` moved the ring by about 0.064% a millivolt at tt (the start bench's trim window at ``vlo`` before the fix, 4.7 mV of ``pamp`` against 0.26% between its start and middle), and an operating-point probe gave ``rep`` twice the shift per millivolt of ``pamp`` at ss_hot that it gave at tt, so one σ left at the leg's opening would have put about 0.4% on the search's first window at tt and more at ss_hot, however well the leg's own units averaged. The leg was not built. The diode units now set ``pamp`` in lock too, so the same devices hold it with the bypass on and off.

Restoring pair buys no phase margin at equal frequency
   Under a 5 fC strike of 2 ps and 10 ps on ``ring_p1``, the ring with its cross-coupled pair shifts by 3.28 ps at tt and the same cell without M6 and M7, retuned by ``vctrl`` to the same 4.168 GHz in band 13, by 3.00 ps, so the strike row's ratio reads 1.09 against its stretch limit of 0.5. It reads 1.06 to 1.13 at the other corners, and both rings are worst a third of a period after the struck output falls (strike bench at d1c7e16, nominal devices). The pair's gm stays below the load conductance so that no stage latches, and at that size it adds both capacitance (64 fins a device on each output) and regeneration, which the bench does not separate; together they leave the shift where the plain cell has it. The cell is not changed yet, so the row stays open (``design.strike_ratio``).

PFD, pump and filter
--------------------

Replica branch could not match the pump
   Each unit device draws its own 15 mV offset, which gives 22% to 45% current mismatch at the unit current, so a replica of 16 units against 16 left 11% to 17% ΔI/I. The replica branch was replaced by a servo that trims the UP source until the dump node, fed by both arrays while idle, sits at vctrl with zero net current.

Five-transistor servo amplifier out of range
   Its output could not reach the UP gate at the range ends (dump node 165 mV off at ff_hot and 0.15 V). It was changed to complementary folded input pairs.

Series steering device
   One steering device in series with an enable device dropped 130 mV at mid-range and leaked 4 to 7 nA at the hot corners. Steering uses slvt transmission gates.

Slow switch drives
   Enable pass gates in the switch drives slowed their edges to about 70 ps. The enable was moved into the current paths, with matched always-on gates in the dump paths.

Lock-flag delay mistracked the flops
   A long-channel delay chain for ``wide`` tracked the flop reset delay by 1.0 to 1.7 times across corners, so ``wide`` rose at zero phase error at ss_cold. Kit delay cells tracked well but slowed the transient 10 to 50 times. ``wide`` now samples a NAND of the flop outputs and the reset, clocked through four short inverters.

Asymmetric lock-flag threshold
   An AOI equality test gave thresholds 10 to 20 ps apart for UP leading and DN leading, because the switching input sat at different stack positions. The NAND test has none.

Steering gates too large
   Steering and enable gates of 8+8 and 16+16 fins raised the net charge at zero phase error to -10.6 ps. They were returned to 4+4 and 8+8 (-2.8 ps).

Servo loads too small
   lvt 1-fin fold loads squeezed the input pair at the range ends (6.5% to 6.9% mismatch at ss_hot). They were changed to slvt 2-fin loads (0.9% or less).

Long-channel pump devices
   The first cut drew its mirrors at 40 to 400 nm, which ASAP7 does not draw. A 1-fin 20 nm unit at the pump's unit current of 0.67 uA sits in weak inversion, where a 15 mV offset moves its current by 44% at tt and 57% at ff_cold, so 20 nm copies of the first cut's mirrors would spread far wider than the first cut's 11%. Every current-setting unit now has 0.2 V of resistive degeneration, which brings a unit to about 6% (standalone probe of single units, schematic devices).

Degeneration squeezed out at the range ends
   At vctrl = 0.15 V the DN side has about 0.12 V below its switches, so a DN master can carry at most about 0.05 V of degeneration and stays near 15% per unit, and the same holds for UP at vdd - 0.15 V. A single master mirrored on one side could not reach 3% at both ends. The degenerated master now sits on whichever side is not squeezed: a comparator on vctrl against vref (0.45 vdd) picks the DN master above vref and the UP master below it, and the servo trims the other side to match.

Cascode steering with a fixed dump
   A first attempt steered each array through two saturated switches into a dump node fixed at a comfortable voltage, with each array servoed to its own reference. The two switches' offsets moved the squeezed array's drain by about 21 mV between idle and pulse, which gave 6.4% sigma of UP at tt from the switches alone (20 draws, pump devices only, standalone probe). Steering stays with transmission gates and the dump held at vctrl.

Separate references for UP and DN
   A second attempt held a dump for each side on its own reference, an nMOS mirror for UP and an nMOS copy into a regulated pMOS diode for DN, with the dumps clamped at vref where a reference needed headroom. UP reached 2.2% to 2.3% sigma at tt with only the pump drawn, but UP and DN no longer shared a servo and differed by 4.4% to 4.8% sigma, which against the PFD's reset overlap of about 90 to 120 ps is several times the static phase budget (20 draws, standalone probe). The single dump servo that matches UP to DN is kept.

Master reused as the copy
   A separate nMOS copy of 31 units fed the pMOS diode. Below vref the DN master is idle, so it now serves as that copy through a pair of transmission gates, and the pMOS diode's regulator parks the diode and the UP master off above vref. This saved 27 devices.

pMOS diode at its knee
   With 0.26 V of degeneration the pMOS diode had 0.12 V across its devices, so its regulator's offset of about 30 mV moved UP below vref by 2.2% sigma on its own. The pMOS units are 2-fin at 0.2 V of degeneration, and the regulator's inputs are two units each with degenerated loads.

Servo out of headroom
   With 0.15 V of load degeneration the servo above vref could not reach the UP trim's gate at vdd - 0.15 V and left the dump 15 to 66 mV off vctrl. The loads carry 0.05 V, the trims are 48-fin slvt stacks so that their gates sit near the load's own level, and the upper servo's inputs are lvt for drain headroom.

Leaking pull devices
   slvt pull devices on the trim gates, meant to hold a trim off in the other region, leaked about 1 uA at zero gate drive and held the UP trim's gate at 0.66 V against the servo. They are rvt.

Region select at mid level
   The comparator's single gain stage left its output near 0.4 V close to vref, which half-selected both masters, and a full-strength hysteresis device held it in one state at every vctrl. A second inverter follows the comparator, and the hysteresis current flows through 3 MOhm.

Trim gate kicked by the switches
   The DN trim's gate sat on the servo's 40 kOhm zero, so switch charge coupled through the trim's gate-drain capacitance and its current drifted by 0.5% over 300 ps after each edge. Each trim gate has a capacitor of its own.

Currents read after another pulse
   Below vref the servo trims DN, so a DN current read after an UP pulse carried the servo's recovery from that pulse, 1.5% low at tt. The bench reads UP and DN together, whose difference is the mismatch, and then UP alone once DN has returned to the dump, and neither reading follows a pulse that disturbed the servo.

Operating point without a starting guess
   Each run's operating point took about 630 Newton iterations, as much as the transient, and one draw at tt failed on the bias's swing tap. The bench solves each control point once with mismatch off and starts every draw from those node voltages, which takes 6 to 8 iterations.

Servo offset at the squeezed end
   At vdd - 0.15 V the UP trim has about 0.1 V across it (0.098 V at ss_hot at e6c6339, where the steering gate drops 35 mV and the always-on gate 17 mV), so its current moves by about 3% per 10 mV of its drain at ss_hot. The servo's offset moves the trim's idle point along that slope. With only the pump drawn at ss_hot and vdd - 0.15 V, the servo's six input units a side gave 2.60% sigma of UP-to-DN mismatch and its two load units a side 2.02% (pump bench decks with one group drawn at a time, 20 draws, schematic at 9924f23). The servos now have twelve input units and six load units a side (1-fin loads, same 0.05 V of degeneration), and the enable and always-on gates in the current paths are 16-fin slvt. At ss_hot this took the worst mismatch at vdd - 0.15 V from 7.92% to 4.16% and the static phase budget from 9.65 ps to 5.07 ps (pump bench at ss_hot, 9924f23 against e4809f4; e6c6339 with 8-fin slvt gates gave 4.80% and 5.85 ps). With twelve inputs the inputs still give 2.00% and the loads 0.99% at that point (same decks at e6c6339), so the mismatch there stays above the 3.3% that 4 ps allows against the 122 ps reset overlap. At ff_hot the worst mismatch is at 0.15 V (5.25%, 3.81 ps against a 73 ps overlap). There, with only the pump drawn, the lower servo's inputs give 0.95% sigma and its loads 0.83%, and with mismatch off UP already sits 1.2% below DN, which is not yet explained (pump bench decks at ff_hot, e4809f4).

Servo inputs doubled again
   Twelve more input units a side on the upper servo, appended after every other pump device so that no earlier draw moved, gave 4.28% worst mismatch at vdd - 0.15 V and 5.21 ps at ss_hot, against 4.16% and 5.07 ps with twelve (pump bench at ss_hot, schematic on e4809f4 with the units added). The worst draws are set by more than the input offset, so the 24 devices were not kept. A first try of this variant placed the new units on the lower servo's pins and wired one of them into its load, because xschem joins pins that share a position. It shifted the dump 6.8 mV off ``vctrl`` with mismatch off, and a listing of the servo's connections in the leaf netlist showed the fault.

Wider steering gates
   Steering gates of 6+6 fins with 16-fin enable gates would cut the switch drop at the range ends from about 52 mV to about 32 mV, but the net charge of a coincident reset pulse went from -5.73, -0.21 and -3.76 ps of UP to -10.05, -4.67 and -6.85 ps at 0.15 V, vmid and vdd - 0.15 V at ss_hot (phase detector deck of the pump bench with the pump enabled, mismatch off, charge over 1.15 ns after the edge, schematic). The steering gates stay at 4+4 fins. The 16-fin enable gates alone give -6.25, -1.47 and -4.16 ps, and they were kept for their headroom.

Slow take-over after a region change
   The idle trim is parked at its rail, and with a 1 pF integrator and 1.3 uA of tail the servo slewed its gate at about 1 mV/ns, so after vctrl crossed vref the newly trimmed side stayed off for about 250 ns while the dump ran 200 mV from vctrl (standalone probe, vctrl ramped at 3 mV/ns through vref at tt). The integrator is 300 fF, the kick capacitor 150 fF and the upper servo's tail four master units, which brings the slew to about 5 mV/ns and the take-over to about 40 ns. The region changes during the gain trim, with the pump off and hundreds of cycles to settle, and at most once more during acquisition.

Fixed part above sixteen switched units at the hot corners
   The gain trim counts the pump as I_unit·(16 + code), but the model bench's pump fits read 17.70 and 17.85 fixed units at ss_hot (CI run of 8673b0d) and 18.52 and 18.64 at ff_hot (model guide, section Gain against the rule). The drop on the legs' switches was only a small part of it: in a DC probe of the leaf at ``vmid`` with mismatch off (schematic at f55135a), a switched unit carried 0.992 of a fixed unit at tt, ss_hot and ff_hot, with 1.5 to 2.0 mV on its slvt switch, while every unit of an off leg still carried 4.2% of a unit at ss_hot and 5.6% at ff_hot through its off switch (0.4% at tt). At code 0 the off legs so added 0.62 and 0.84 units, and every leg turned on added less than its units. An always-on slvt switch under the fixed units would have matched the drop but left the leakage. The legs' switches are now rvt at 2 fins a unit, and the sixteen fixed units return through one 32-fin rvt switch that is always on, so every unit sits on the same drop. In the same probe an off unit now carries 0.2% of a unit and a switched unit 1.000 of a fixed one, with 2.1 to 2.3 mV on the rvt switches at ss_hot and ff_hot.

pMOS diode's regulator at the end of its range
   Below ``vref`` the UP master copies the DN master through the regulated pMOS diode. At low codes at ss_hot the regulator's output had to sit within 20 mV of its own tail node (0.447 V against 0.467 V at code 0), so it could not lower the diode's current enough and left the diode's drain 75 mV above ``vref`` at code 0 and 7 mV at code 15. The diode then ran at its knee, and the UP copy stood 3.8% above the diode at code 0 and 2.4% at code 15 (DC probe at 0.15 V, ss_hot, mismatch off, schematic at 6a09a41). rvt input pairs lift the tail node by about 65 mV, and a 100 kΩ tail in place of 150 kΩ keeps their current, which holds the drain within 17 mV of ``vref`` over the codes at ss_hot and within 5 mV at ss_cold, and the copy at 2.5% to 2.3% above the diode. lvt inputs lifted the tail by only 20 mV and left the drain 38 mV high at code 0, and were not kept. The change costs take-over time: with ``vctrl`` ramped at 3 mV/ns from 0.36 V down through ``vref`` to 0.27 V at tt, the dump came back within 5 mV of ``vctrl`` 148 ns after the crossing against 127 ns with the slvt inputs, and the regulator's output came down from its parked level more slowly (0.611 V against 0.583 V 20 ns after the crossing) (standalone probe of bias and pump, mismatch off, schematic at 4ee8706 against f55135a). The leaf at 6cb620b, with the regulator changed and the trims not yet, took 147 ns, and the leaf at 6a09a41 the 127 ns of f55135a, so the delay is the regulator's. The ramp up through ``vref`` took the same time with both.

Parked trims leaking into the pump
   The trim that the servo does not drive is parked with its gate at its rail, but each is a stack of two 48-fin slvt devices, and at 125 °C the parked stack still conducted half a unit to a unit into the pump, the UP trim below ``vref`` and the DN trim above it. At 0.15 V the UP current read 17.70 fixed units at ss_hot and 17.87 at ff_hot, and at vdd - 0.15 V the DN current 16.44 and 16.63 (nominal unit runs of the pump bench, schematic at 6cb620b). lvt trims cut the leakage, but the lower servo could no longer drive the DN trim at 0.15 V, where DN then read 4% under UP at code 0 at ss_hot (the same deck with lvt trims), so they were not kept. Instead a 1-fin rvt device pulls the parked stack's middle node to the rail of its source, so that the leakage of the device at the rail returns to that rail, and the device at the output has its gate driven past its source and stays off. This took the UP figure at 0.15 V to 16.46 and 16.69 and the DN figure at vdd - 0.15 V to 15.95 and 15.97 (same decks with the pull devices).

PFD sample delay drawn at 55 nm
   The lock-flag delay was four rvt inverters of 55 nm. Single 20 nm devices halved the delay, and three in series more than doubled it. Each device is now a stack of two 20 nm devices, which gives 47 ps at tt against 38 ps for the first cut (standalone probe of the chain into the sample flop).

Buffered hold path leaking and offset
   A unity-gain buffer onto ``vz`` in place of the hold switches settled a vlo-to-vhi step within 0.5% in 26 ns at every corner, against 32% to 38% left after 32 ns by the switches at tt. With the hold off, its input pair was turned on backwards and leaked up to 8.3 µA into ``vz`` at ff_hot, against 0.33 nA for the switches, and its single output devices gave 35 mV of offset sigma over eight seeds (standalone probes of the filter leaf, schematic). It was not adopted.

Hold path through the main ladder
   ``hold_v`` came from the 6 kΩ main ladder through 16-fin select gates and 8-fin filter gates, about 2 kΩ into Cz, so 32% to 38% of a step was left after the trim's 32 ns wait. A hold-only ladder of three gated dividers in the main ladder's ratios now drives ``hold_v`` directly at about 110 Ω, switched off by the idle select code, and a 64/96-fin gate feeds Cz. The worst residual at 32 ns is 0.32% (ss_hot), and the ladder burns nothing in lock (standalone probes of the ladder, hold and filter leaves, schematic).

Equal nMOS and pMOS gate into Cz
   At vhi the nMOS of the Cz gate has about 0.19 V of gate drive at ss_hot, so the pMOS carried the step alone and 64/64 fins left 0.62% to 0.68% after 32 ns. The pMOS went to 96 fins. The nMOS sets the hold-off leakage at 0.2 V and the pMOS at 0.5 V, and both stay within 0.9 nA at ff_hot.

Gating switches in the hold ladder's current
   The header and footer of each hold divider carry about 1 mA, so their resistance, which rises under load, enters the tap ratio, and sizing from the small-signal resistance put vlo 0.85 mV low and vhi 0.95 mV high at tt. Each switch is sized to 12% of its leg with that rise included, which brings tt within 0.09 mV.

rvt gating switches leaking in lock
   rvt headers leaked 0.74 µA at ff_hot through the parking gate into the main ``vmid`` (2.1 mV at ``hold_v``). sram-flavour switches cost 15% more resistance and cut this to 0.42 µA and 0.52 mV on ``vmid``.

Pump rows moved by the bias's new devices
   In the CI run of 83cc55a, after the redesigned bias and the doubled ring were merged with the pump's fixed-part change, pump_sigma read 3.18% to 3.93% at every corner and pump_static_phase 6.28 ps at ss_hot and 5.95 ps at ff_hot, where the pump bench at 4ee8706 gave 2.68% to 3.31% and 4.89 ps. The bias comes before the pump in the netlist and gained devices, so each pump device takes another offset from every seed, and the 20 draws are another sample of the same pump. That the draws alone account for the change has not been checked by a run of the old bias on the new draws. Not fixed.

Pump region toggled by each detector event
   After the bias start-up bypasses were merged, the closed-loop bench at ff_cold lost lock: after the 200 ps step the pump moved ``vz`` only at every second reference cycle, the transistor run's cycle charges fitted its phase errors to 0.647 against 0.9, and no static phase or step agreement was printed (closed-loop bench at d7af953, ff_cold, seed 11). The new bias devices come before the pump in the netlist, so every pump device took another offset, and the region comparator's 1-fin pair then switched about 34 mV above ``vref``, 8 mV under the lock voltage of 0.373 V. Each large DN event steps ``vctrl`` about 10 mV down across Cp, which took the comparator below its threshold for the next event, where the pump's other region delivered about a fifth of its charge, and back for the one after (standalone rerun of the transistor deck with the pump's nodes recorded). A 400 kΩ and 0.5 pF filter on the comparator's input held the region, but the pump bench's draw 1 at ff_cold then lost its operating point after the code change, naming ``xbias.vquiet`` (pump bench at b19ab76, ff_cold), and a 40 kΩ and 5 pF filter, which converged, would load the loop filter with 25 µS against its resistor's 111 µS. The comparator's output ``co`` now carries 300 fF instead, so that on its 0.8 µA tail it slews about 3 mV/ns and the dip, gone within about 3 ns, moves it by well under a millivolt. A capacitor changes no operating point, and with it the transistor deck pumped at every cycle with ``sel`` held high and the failed pump deck converged (standalone reruns of both decks). No device with a threshold was added, so no draw of the other devices moves.

Dividers and output buffer
--------------------------

Divider and d2s without an operating point
   With buffered codes, Newton gave NaN for d2s with fbdiv, and gmin and source stepping failed, because the d2s output sits at its trip point in DC and TSPC nodes float with the clock mid-level or high. A pull-down on the release flop's output, driven by ``div_rst``, holds the divider in reset without a clock, and decks with the dividers start with ``uic``.

Slow transient in the dividers
   Floating TSPC nodes took 4 to 8 Newton iterations per time point, 25 without ``rshunt``. abstol of 1e-10 A brought it to 2.7.

Dynamic nodes leaking at ff_hot
   An lvt divider at 1 GHz at ff_hot counted 8 for N = 16 and gave no output for N = 31, because its dynamic nodes leak 5 to 12 nA per fin at 125 °C over half-periods of 4 to 16 ns. Every divider device is rvt, and that version counted right at 0.5 GHz at ff_hot and at 20 GHz at ff_cold.

Swallow node sharing its charge at ff_hot
   In the whole macro at ff_hot the released feedback divider counted 16 and then 8 ring cycles for N = 16 (CI run of a47e713, seed 11). The last 2/3 cell's output rose again 0.32 ns after it fell, because its ``next`` node floated at 0.21 V through the latch's evaluate phase and held the latch's input device half on. With the program bit cleared, the modulus device on top of the pull-down stack had joined ``next`` to the ``swallow`` node, which leakage had pulled up to 0.57 V while the program device below it was off. The program device now sits on top and the modulus device at the foot, so a cleared bit keeps ``next`` off the ``swallow`` node and a set bit makes the two one node. The same release run with the stack swapped counted 16 and 16 (that run's deck at ff_hot with the swap applied to its div23, seed 11, standalone), and the closed-loop bench at ff_hot then passed its release run with the swap in the schematic.

Divider too large
   The first cut had 154 devices in fbdiv and 42 in postdiv. A clocked AOI and a two-level select cut them to 138 and 36, at the cost of the top speed (right at 18 GHz at ff_cold, wrong at 20).

d2s duty following each side's offset
   The first d2s stage references its own trip point to vdd, so each side's duty followed its own offset, and a one-sided slicer read about 60% with a 30% common-mode second harmonic. Cross-coupling the two sides and four separately drawn units brought the d2s duty σ from 0.89% to 0.65%, and the harmonic case to 50.5%.

Pass gates in series on the ÷1 path
   Two pass gates in series gave 0.58% duty σ. A single 4-fin gate gives 0.33%.

Duty read before the bias settled
   The AC-coupled d2s bias settles with a time constant of about 1 ns, so duty read 1 ns after a preset was 0.35% low. Duty is read after 5 ns.

Output duty off centre
   With a 31-fin final pull-up, clk_out read 49.4% nominal and 46.85% for the worst of 20 draws. The pull-up is 42 fins a unit, which centres clk_out.

Copies' duty read before their d2s settled
   The buffer bench's first duty run read 46.5% to 55.3% over the 20 draws at tt, with draws moving by up to 0.6 points a period. Its copies' ``d2s`` had been settled on the nominal ring's last period, given as a piecewise-linear source, but each copy's drawn last stage gives its ``d2s`` another waveform, on which the input bias settles again with a time constant of about 2 ns. The same copies started from the tuned state and run for 10 ns read 48.1% to 52.4% over their last nanosecond, and the source's 50 breakpoints a period had cost 9,000 time points over 10 ns. Each ``d2s`` now settles on its own copy's recorded period, given as a sum of harmonics, and the duty runs then read each draw within 0.11 points (0.05 rms) of the 10 ns run, which stepped 50 times a period (buffer bench at tt, schematic, before the select's inverters).

Copies' operating point by gmin stepping
   The decks of twenty copies, started from a state, spent 100 to 420 s of CPU in dynamic gmin stepping before the first time point, after a singular matrix at the internal drain node of a divider device. Source stepping alone (``noopiter gminsteps=0``) finds the same start within a microvolt in 4 s (two copies at tt, standalone).

Divided outputs loaded by the select
   With ÷2 selected, the select's pass gates and mux loaded the first TSPC stage's output, which swung only 0.10 to 0.65 V at tt (Design review, CR17). Over 20 draws at tt the ÷2 duty read 48.85% to 51.42% (0.62 points σ) and the ÷4 duty 50.19% to 51.18% (0.26). A 3+2-fin inverter on each divided input of the select cut the spreads to 0.43 and 0.17 points but moved the means from 50.54% and 50.67% to 49.38% and 49.42%. With 3+3 fins the ÷2 duty reads 49.62% to 51.03% and the ÷4 duty 49.58% to 50.22%, and the stage's output swings rail to rail (buffer bench at tt, schematic).

d2s settled without its load
   At ss_cold and ff_cold the duty runs moved by up to 0.42 and 0.56 points over their four periods, each draw toward 50%, because the settling run had left each output ``d2s`` unloaded, and with the post-divider behind it the input bias settles elsewhere. Each copy's post-divider now stays in the settling run, and at ss_cold the periods then agree within 0.016 points (buffer bench at ss_cold, schematic).

Duty spread from single devices after the slicers
   At ss_hot the worst of the 20 draws read 53.21%, with 1.12 points σ. Runs with one block's draws set to zero, the draws of every other device kept, put 0.95 points of that on the ``d2s`` (0.55 on its second stage, 0.48 on its output inverter, 0.38 on its cross coupling and 0.36 on its slicers), 0.51 on the driver, 0.42 on the select and 0.39 on the ring's stages and bank on the output nets, and nothing on the TSPC stages or the stand-in. The second stage, cross coupling and output of the ``d2s``, the select's ÷1 gate and output inverter and the driver's first three stages were each single devices. Each is now split into separately drawn units of the same total fins, and at ss_hot the draws read 49.28% to 52.31% with 0.77 points σ (buffer bench at ss_hot, schematic).

Dynamic divider nodes upset by a fraction of a femtocoulomb
   A strike of 0.3 fC, 2 ps and 10 ps, on the dynamic node ``y`` of the latch in the feedback divider's first 2/3 cell makes the divider count one ring cycle extra, which the loop takes back over 471 ns with the detector's error beyond 50 ps for more than four cycles, so the lock detector would report a loss. The post-divider's first ÷2 latch flips from 10 fC and shifts ``clk_out`` by one ring period for good (strike sweep at tt, b872e8d, schematic). The ring's own nodes hold up to 300 fC. The TSPC latches have no keeper, and the dividers are not changed yet.

Loop bench and model
--------------------

Verilog-A keyword
   OpenVAF reserves ``edge``, so the oscillator's edge-time parameters are named ``fb_edge`` and ``out_edge``.

Verilog-A parameters refused on the instance line
   OpenVAF makes parameters model parameters by default, and ngspice reported them unknown on the instance. They are marked ``(* type="instance" *)``.

Mismatch parameter on blank lines
   The mismatch rewrite matched an empty line as a device line and appended a parameter to it, so every deck failed with "could not find a valid modelname". The device test now checks the first character itself.

Kit cells without an operating point
   The extracted kit flops and buffers give NaN operating points in ngspice, and at -40 °C the code buffers as well. Every deck that holds kit cells sets ``rshunt=1e9``.

Time step collapsed
   With the default abstol of 1 pA the bias block could not converge after the first edge, and the step fell to femtoseconds and stayed there. abstol is 1e-10 A, which also made the fit runs 3.6 times faster.

Dividers without an operating point
   The TSPC dividers have no DC solution that ngspice finds. The transistor runs start with ``uic`` from the operating point of the macro without its dividers, and the dividers start from zero under their reset.

Band order reversed
   The bench assumed the frequency falls with the band code, and the ring's rises. The band search now detects the direction from two codes.

Repeated time points
   ngspice repeats time points at some breakpoints, which made the crossing measure refuse the record. Repeated samples are dropped before measuring.

Settling run too slow at a short fixed step
   The kit flops' charges lie far below ngspice's default chgtol of 10 fC, so their edges had no truncation control and long steps landed inside them and failed with "timestep too small". A 5 ps maximum step made the 1 µs run take 2166 s of CPU at tt. chgtol is now 1e-17 C, and the Verilog-A oscillator bounds the step from its own phase to 5 ps near each output edge, so the run takes a 100 ps maximum step elsewhere (860 s of CPU for the settling deck alone at tt, with a straight-line oscillator fit).

Fit retried on a ring that had stopped
   Where the ring did not oscillate, the fit took the missing periods for a slow ring and reran the point twice with longer runs, spending 180 s of CPU before it failed. A point with fewer than two rising crossings after start-up now fails at once, naming the band and control voltage.

Pump currents read at DC
   The bench first read the pump's UP and DN currents from operating points with UP or DN held on. The UP source is trimmed by a servo on the idle dump node, which rails when UP stays on, so UP read 86.9 µA against 14.9 µA for DN (closed-loop bench at tt, seed 11). Each current is now read inside a 1 ns pulse from the idle state, as the loop uses the pump, which gives 14.6 and 14.9 µA.

Ring slow after a start from given node voltages
   The transistor runs start with ``uic`` from an operating point, because the dividers have none. That start jolts the bias, whose replica loop took about 10 ns to recover, and the ring ran at 3.26 GHz in its first periods against 4.00 GHz once settled, so the release run read 3.87 GHz over its whole record (closed-loop bench at tt, seed 11). The dividers are now released 12 ns after the start, and the ring frequency is read after the release.

Transistor runs started off the predicted edge
   The divider release was first simulated on the ring, bias and dividers alone, with a diode in place of the pump, to place the transistor runs' reference edges. Those runs start from the operating point of the whole macro, so their first feedback edge came 58 ps, and after the hold path changed 158 ps, from the predicted one, and the step response against the behavioural loop missed by 20.6% of the step (closed-loop bench at tt, seed 11). The release is now the transistor runs' own deck on the whole macro with the pump off, up to their first reference edge.

Transient failing at -40 °C on kit-cell edges
   At ss_cold and ff_cold the hold bench and the transistor run stopped with "timestep too small" just after a kit buffer or flop switched (CI run of the whole sign-off), because the kit cells' charges lie far below ngspice's default chgtol of 10 fC and their edges had no truncation control. The transistor, pump and hold decks now set chgtol to 1e-17 C, as the settling deck already did, and the hold deck then ran at both cold corners.

Ring frequency set by the time step
   In trap the ring runs slow by an amount that grows as the square of the time step. The loop bench's ring and bias at tt (seed 11) ran at 4.0008 GHz with a 5 ps maximum step, 4.0112 GHz at 2.5 ps and 4.0138 GHz at 1.25 ps, about 3500 ppm, 870 ppm and 210 ppm below the limit (standalone probe). With chgtol at 1e-17 C the whole-macro runs took steps of 2.3 to 2.7 ps, while the fit ran at 5 ps with the default chgtol, so the macro read 2283 ppm fast against the fit in its release run, and ring points sized to 50 steps a period within 20% scattered by about 500 ppm and left a fit residual of 472 ppm (closed-loop bench at tt, seed 11). Every run whose ring frequency is compared with another's now takes the same 5 ps maximum step and the same chgtol: the ring points, the vctrl step, the release runs and the transistor runs. With the default chgtol everywhere the fit residual fell to 33 ppm and the macro stood 27 ppm off the fit. With chgtol at 1e-17 C everywhere, which the step response needs (next entry), each deck's own activity sets its steps below 5 ps, and the macro stood 724 ppm off the fit at tt and 620 ppm at ff_cold, so the fit error row is not met.

Step response moved by chgtol
   With the default chgtol in the release, common and forked runs, the whole-macro runs took 1049 s of CPU at tt against 2257 s at 1e-17 C, but the step error against the behavioural loop read 6.92% of the step against 5.95%, and the transistor loop took back 104.8% of the step against 103.7% (closed-loop bench at tt, seed 11, and its whole-macro runs repeated at 1e-17 C from its other runs, standalone probe). Scaling the model's gain by the 0.56% that the finer step gives the ring moved the step error to 5.56%, not toward 6.92%, so the difference is the transistor runs' own (standalone probe). chgtol stays at 1e-17 C in every whole-macro run and in the ring points.

Transistor runs started from a static ring
   The transistor runs started from the operating point of the macro without its dividers, with the ring kicked, so the bias's replica loop and the d2s inputs' AC-coupling bias settled for 10 to 30 ns while the runs were counted, and fb−ref moved 31 to 110 ps over the ten cycles of the base run (CI run of the whole sign-off). A release run of the whole macro with the pump off now runs until the ring's frequency over its last 4 ns agrees with the 4 ns before within 200 ppm, and the transistor runs start from every node voltage of its stored end, with the reference edges placed from the feedback phase there.

Dividers upset by a uic restart
   A restart with uic from every node voltage of the release run left the BSIM-CMG internal nodes at 0 V, because ngspice ignores an .ic on them. Their charge upset the TSPC dividers' dynamic nodes, and the first feedback edge came 2.9 ns late, so the base and step runs read no feedback edge beside the first reference edge (closed-loop bench at tt, seed 11). A restart now holds every node at its .ic value while the operating point solves the internal nodes, and the first feedback edge then came within 1 ps of the predicted one.

Print of a kit-cell node dropped silently
   ngspice drops a whole print command, without an error, when one of its vectors is named without v() and holds a % (as the extracted kit cells' nodes do, for example x_pm_bufx2_asap7_75t_r%4.24), and prints it with v() (standalone probe). The restart state is read from a binary raw file of the stored samples, and no state is printed.

Settling run's first cycles with the control delay
   With the fitted delay and pole in the settling run's oscillator, the start's 400 ps phase error gives a long UP pulse, and the delay's first-order Padé form answers the rising vctrl the wrong way by the whole step at first (the transistor ring by about 9% of it), so the first feedback edges fell up to 2 ns late and the edge pairing failed at 5 ns (closed-loop bench at tt, seed 11). Edges are paired over the tail of the run alone, and the start error is taken from the first edges directly.

Ring points short of ten periods
   A ring point ran for its skip plus 10.5 periods of its expected frequency, so depending on the phase of the first edge it could hold nine whole periods, and band 13 at tt ran three times and failed (closed-loop bench at tt, seed 11). A point now runs for its skip plus 11.5 periods.

Run ending on the step grid
   A vctrl step run at ff_cold took whole 5 ps steps to its 22 ns stop, reached it a rounding error short, and stopped with "timestep too small" at 22 ns (closed-loop bench at ff_cold, seed 11). The same deck with its stop half a step later ran through (standalone probe). Every stop of a run at the fixed step now lies half a step off the grid.

Slow control path at ss_hot
   At ss_hot the frequency after the 10 mV vctrl step still rose at 22 ns, with a pole of about 4 ns, and the fitted response reached 0.884 of its step two thirds into the 18 ns record, so the fit refused it (closed-loop bench at ss_hot, seed 11). A record that does not settle or fit is run again over twice the time, once.

Closed-loop bench
-----------------

Bench over its CPU budget
   The bench took about 4222 s of CPU at tt, against 1500 s a corner. Each of its whole-macro runs solves 931 devices and 1269 internal nets (profile lines of the bench), of which the PFD's extracted kit flops bring 729 nets for 134 devices. Under chgtol at 1e-17 C their steps averaged 2.3 ps with a median of 1.9 ps, and only 10% of them reached the 5 ps cap, so a nanosecond of the whole macro costs about 21 s of CPU. The 14 ns release run at tt solved 4875 equations over 5670 accepted and 1973 rejected time points with 4.6 Newton iterations per accepted point, and spent 82% of its analysis time loading the devices (closed-loop bench at tt, seed 11). The settling run now starts in lock without uic and runs 100 cycles instead of 250, the release run starts from the fit's ring state and runs 14 ns instead of 24 ns, and the fit takes three tuning points near the lock voltage instead of four over the whole range. Each whole-macro run prints its equations, accepted and rejected time points and Newton iterations per point. The transistor runs are left as they were, because chgtol stays (next entry). With the 2.5 ps cap that the fit error needs (below), the bench took 3908 s of CPU at tt: fit 1004 s, release 388 s, settling run 514 s, common part 222 s, base 889 s, step 843 s and 47 s for the operating points and pump (closed-loop bench at tt, seed 11), so the budget is not met.

chgtol of 1e-16 C in the transistor runs
   The base and step runs of the closed-loop bench at tt (seed 11) were repeated from their own fork state with chgtol at 1e-16 C (standalone probe). They took 391 s and 395 s of CPU against 763 s and 816 s, but the step error read 7.12% of the step against 6.28%, the loop took back 104.6% of the step against 104.2%, and the base run drifted 11.65 ps against 2.41 ps, because the ring's frequency moves with the step size. The 0.85% of the step is far outside the 0.1% that a relaxed chgtol must reproduce, so chgtol stays at 1e-17 C.

Settling run started five cycles late
   The settling run started from its operating point with uic, which left the oscillator's control-path nodes (internal nodes of the Verilog-A model) at 0 V, so the oscillator saw no control voltage for its first nanoseconds. Its first feedback edge came at 2.304 ns against 1.025 ns planned, the loop pulled in from about 1.3 ns, and after 125 cycles it still drifted 3.87 ps over its last 20 cycles (closed-loop bench at tt, seed 11). This is also why the first settling runs needed 1 µs, whatever their planned start error. The run now holds its start state while its own operating point solves the internal nodes, without uic. Its first feedback edge then came at 1.025 ns, 6.1 ps after the buffered reference, and the phase error settled at 6.7 ps within 30 ns (standalone probe, 60 ns of the same deck, KLU, 68 s of CPU). From a 50 ps start the bench's run then drifted 0.13 ps over the last 20 of its 100 cycles and took 514 s of CPU against 1130 s for the 250 cycles before (closed-loop bench at tt, seed 11).

Divider counting 8 at ff_hot
   At ff_hot the released feedback divider counted 16 and then 8 ring cycles for N = 16 in the whole macro, with feedback edges at 6.104, 10.098 and 12.094 ns and the ring at 4.0069 GHz (closed-loop bench at ff_hot, seed 11). The bench then stopped its transistor runs, but it printed the cause on stderr alone and left exit 0 for a failed measurement, so the CI log ended after the fit lines and showed locked = 0. Every failure now prints a line ``# failed: stage: kind: cause`` in the bench's output, a failed simulation or a crash exits non-zero, and a miscount gives the counts over every stored feedback edge with their times. The divider itself is not changed here. Once the lean fit let ff_hot reach its release run, the same miscount came back, with edges at 6.096, 10.096 and 12.096 ns and the ring at 4.0001 GHz (CI run of a47e713, seed 11), so the count after the divider's reset is released is open at ff_hot and the closed-loop bench has no figure there.

Fit error from the time step
   The fit's ring points ran at a 5 ps cap and averaged 3.36 ps steps (37% of them at the cap), while the whole-macro runs averaged 2.32 ps (10% at the cap), so the macro ran 757 ppm fast of the fit in its release run at tt (closed-loop bench, seed 11). Band 11 at vmid read 4.0514 GHz at the 5 ps cap and 4.0580 GHz at a 2.5 ps cap, 1630 ppm apart, so the fit alone at 2.5 ps would leave the macro about 870 ppm slow of it. Every run whose ring frequency is compared with another's now takes the 2.5 ps cap, which most steps of both contexts reach, and the macro then stood 97 ppm off the fit at tt, with a fit residual of 3.8 ppm (closed-loop bench at tt, seed 11). The fit's CPU rose from 741 s to 1004 s and the release run's from 330 s to 388 s.

vctrl step stop written short
   With the 2.5 ps cap the vctrl step's stop, half a step off the grid, was 22.00125 ns. The ring runner writes a stop with six digits, so the deck stopped at 22.0012 ns, and the runner then refused the record as short of the 22.00125 ns it had been given (closed-loop bench at ff_hot, seed 11, which then printed ``# failed: fit: simulation failed`` and exited 1). The bench now passes a stop that six digits hold exactly.

vctrl step fit spoiled by the divider's kick
   After the bias redesign the closed-loop bench at tt stopped in its fit, because the delay-and-pole fit to the vctrl step left 3.28% of the step against the 3% it accepts, over both the 18 ns and the 36 ns record (CI run of the whole sign-off, seed 11). The fit took the frequency of each ring period, and in the macro's context the feedback divider loads the ring once every 16 periods, which the faster control path (delay 1.1 ns, pole 0.4 ns) no longer hides. Fitted again on runs of 16 periods, the same record left 1.03% (standalone probe). The step now comes 8 ns into the record and the fit takes means over runs of the divider's ratio, as the model bench's fit does.

Operating point lost at ff_hot in the macro's context
   At ff_hot the band search's cold start in band 15 at 0.3675 V failed its transient operating point three times, through gmin and source stepping, with singular-matrix notes at a decoder device and the post-divider's select (CI run of the whole sign-off, seed 11). The oscillator bench, which starts the same band in the lean context, ran at ff_hot. The bench then stops before the settling and transistor runs, so every closed-loop row has no figure at ff_hot. The fit now runs in the lean context, which pads the pump and keeps the hold mux. At ff_hot its cold start in band 15 at 0.3679 V then ran at 7.639 GHz, and the bench went on through its core deck, settling run and release run (standalone run of the closed-loop bench at ff_hot at 368c700, seed 11, with chgtol at the default, which the next entries undo). At f33ef05, with chgtol back at 1e-17 C, the same cold start ran at 7.642 GHz (closed-loop bench at ff_hot, seed 11).

Operating point lost at ff_cold in the core deck
   With the step fit on 16-period runs, the bench at ff_cold passed its fit (control delay 0.51 ns, pole 0.19 ns) and then lost the transient operating point of the core deck, the macro without its dividers at the fitted lock voltage, after 572 s of CPU, with singular-matrix notes at band-bank switches (closed-loop bench at ff_cold, seed 11, run after the CI run of 36bbcdb). The bench exits 1 there. The core and point decks have no retry with the convergence aids that the oscillator runner's operating points have. The core deck now goes again once with Newton iteration first, gmin at 1e-11 and itl1 at 500, and the fit's bias as a nodeset. With the lean fit the lock voltage at ff_cold moved to 0.3901 V, and the core deck converged at its first attempt there (standalone run of the closed-loop bench at ff_cold at 368c700, seed 11), so the retry was not exercised on a failing deck. The retry's options alone, run on that core deck, gave the same ring gate loads within 1e-8 (standalone probe).

Pump deck's operating point lost at ff_cold
   After the divider's swallow stack was swapped, the fit at ff_cold put the lock voltage in band 5 at 0.3413 V, and the closed-loop bench's pump deck (bias and pump alone, ``vctrl`` held there) then failed its transient operating point through gmin and source stepping, with a singular-matrix note at a pump device, so the bench stopped before its release run (CI run of 8a9803c, seed 11, which was stopped there). The same deck with Newton iteration first, gmin at 1e-11 and itl1 at 500 ran and read 20.19 µA up and 19.74 µA down (standalone rerun of that deck). The pump deck now goes again once so, as the core deck already did.

Fit error at ss_hot from the padded hold mux
   The fit's ring points ran in the macro's context, which pads the idle hold mux, and its leakage moves vmid at ss_hot, so the whole macro stood 738 ppm off the fit there (closed-loop bench at ss_hot at 6a3a62f, seed 11). The fit now runs in the lean context, which keeps the hold mux. At tt the macro then stood 7.9 ppm off the fit, with a fit residual of 5.6 ppm (closed-loop bench at tt at 368c700, seed 11, chgtol at the default in the fit and the release run). At ff_hot the macro stood 10.7 ppm off the fit and at ss_hot 12.5 ppm, with the release windows 3.8 and 9.0 ppm apart (standalone runs of the closed-loop bench at 368c700, seed 11, with the same chgtol). At f33ef05, with chgtol at 1e-17 C, the macro stood 61.0 ppm off the fit at ff_hot, with the release windows 15.6 ppm apart (closed-loop bench at ff_hot, seed 11, stopped before its transistor runs). The fit took 972 s of CPU at tt there, against 1004 s in the macro's context at 1e-17 C, because the vctrl step and the control starts dominate it.

Default chgtol under the 2.5 ps cap
   The default chgtol was tried again in the fit and in every whole-macro run, with the 2.5 ps cap kept. Every step then reached the cap, with no rejected point and 3.4 Newton iterations a point, but the transistor runs went wrong: the base run drifted 22.5 ps over its ten cycles, the loop took back 60.1% of the step against 84.6% for the behavioural loop, and the step error read 26.7% of the step (closed-loop bench at tt at 368c700, seed 11), against 0.93 ps and 5.53% at 1e-17 C (closed-loop bench at tt at 6a3a62f, whose fit ran in the macro's context). The whole-macro runs took 448 s (release), 249 s (common part), 812 s (base) and 814 s (step) of CPU, with the corner's runs sharing three cores with three other runs of the bench, against 388, 222, 889 and 843 s at 1e-17 C in the run given under "Bench over its CPU budget", so the default chgtol saved little CPU in them. The base and step runs were repeated at 1e-17 C from the same fork state (standalone probe, 1124 s and 1133 s of CPU): they read a step error of 26.97%, a correction of 59.9% and a drift of 23.7 ps, so chgtol in those two runs moves the step error by only 0.26% of the step, and the fault lies before the fork, either in the release and common runs at the default chgtol or in the start state that the lean fit gives the release run. Which of the two it is was not run. chgtol is back at 1e-17 C in the fit and every whole-macro run, and that commit (f33ef05) has not yet been run through its transistor runs.

Transistor runs off lock after the lean fit
   With the fit moved to the lean context and chgtol at 1e-17 C in every whole-macro run, the base run's fb−ref drift rose to 16.9 ps at tt, 37.2 ps at ss_hot, 23.3 ps at ss_cold and 12.3 ps at ff_cold, and the step error to 25.3%, 25.4%, 26.5% and 16.0%, while the macro's settled frequency stood within 37 to 77 ppm of the fit (CI run of a47e713, seed 11). The same rise was seen at tt with the default chgtol before the new pump reference, and rerunning only the base and step runs at 1e-17 C from their fork state moved the step error by 0.26 point, so the cause lies before the fork, in what the lean fit hands the settling and release runs. The next entry gives it.

Pump input net taken from the lean context
   The transistor runs started off lock because the first release run took the pump's input net ``iref_cp`` from the lean fit's ring state, in which a single 20 nm diode stands for the pump's sixteen degenerated input units. There it sat at 198 mV against 320 mV with the whole pump at ff_hot, and the pump's 1 pF filter capacitor on that net charged at about 4 mV/ns, so it still stood at 201 mV when the transistor runs began and rose through them. The DN masters were starved, and each detector event at −4.5 ps gave 0.68 fC of net UP charge (whole-macro run from the restart state at ff_hot, seed 11, with a meter in series with the pump's output, standalone probe), against 0.044 fC in the settling run's deck from its own operating point at the same phase. With ``iref_cp`` set to the core operating point's 320 mV in the same deck, the event gave 0.060 fC. The first release run now takes every net that the pump shares with the other blocks from the core operating point, which has the whole pump. The same probe at tt read 0.68 fC too, and the per-event UP charge, which changed as the net rose, is what made the base run drift and read as a loop gain of about 0.55 of the behavioural loop's (behavioural loop rerun with the pump currents scaled, standalone).

   The restart also changed. The release runs' one test edge now clears the detector's DN flop half a feedback period before the last feedback edge, and the restart is taken 1 ns before that edge with the detector idle, so the transistor runs need no clearing edge and keep ``pump_en`` high from their first instant. The pump's own nodes there take the settling run's end state, which stands 1 ns before a reference edge after 100 cycles in lock and agreed with the pump's operating point within 0.02 mV at ff_hot (closed-loop bench at ff_hot, seed 11), so the pump has no slow memory of its own. With both changes the step error read 6.03% at tt, 3.74% at ss_hot, 7.05% at ss_cold, 5.65% at ff_cold and 2.34% at ff_hot, every corner locked, and the base run drifted 5.80, 9.58, 7.43, 2.74 and 2.29 ps (CI run of 422b8a0, seed 11). The first detector events still gave a 0.4 to 1.0 mV jump on ``vctrl``, against about 0.08 mV in the settling run, so the drift at tt, ss_hot and ss_cold is open.

One numerics for the compared runs
   Every run whose ring frequency is compared with another's (the fit's ring points and vctrl step, the release run and the transistor runs) now takes 50 steps a 4 GHz cycle, a 5 ps cap, at the default chgtol, and goes again once at 1e-17 C only where it stops on a time-step failure. The core deck solves its operating point by direct Newton first, with the larger gmin kept as its retry. The A side is the CI run of 422b8a0, whose closed-loop bench differs from the B side's only by a refactor of the pump's shared-nets lookup and a renamed constant, which cannot change a figure (``git diff 422b8a0 e5f764c -- benches fagri spice xschem``). The B side is ``signoff sim signoff/fagri.toml loop --corner tt,ss_cold`` at dc6fc4c, two corners at once on four cores, seed 11.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, 1e-17 C and 2.5 ps
        - tt, default and 5 ps
        - ss_cold, 1e-17 C and 2.5 ps
        - ss_cold, default and 5 ps
        - Tolerance
      * - ``step_error_pct``
        - 6.03
        - 5.89
        - 7.05
        - 7.29
        - 1 point
      * - ``base_drift_ps``
        - 5.80
        - 5.26
        - 7.43
        - 6.94
        - 1 ps
      * - ``fit_error_ppm``
        - 55.05
        - 14.72
        - 74.7
        - 49.06
        - 50 ppm
      * - CPU of the bench (s)
        - 5183
        - 1859
        - 5100
        - 1912
        -

   Every figure is within its tolerance. The fit took 432 s and 478 s of CPU, the release run 282 s and 238 s, the settling run (whose numerics did not change) 489 s and 497 s, the common part 50 s and 71 s, and the base and step runs 264 to 293 s each. The release and transistor runs rejected no time point and stepped at the 5 ps cap (2829 accepted points in the 14 ns release run at tt). A first B run at e58631b missed at ss_cold, with a step error of 10.37% and a fit error of 155.1 ppm, because of the next entry.

vctrl step stopped on its last step
   At 5 ps steps the fit's vctrl step stopped at tt and ss_cold with "timestep too small" at 26.0025 ns, its stop, with the record complete (closed-loop bench at e58631b, seed 11). The step's ramp is a breakpoint, after which the grid of whole steps lies half a step from the first, so a stop half a step off the first grid landed on the second and ended on a last step of 6e-24 s. The retry at 1e-17 C then ran with 3.35 ps steps on average, so its settled point ran about 0.2% fast of the fit's other points, and at ss_cold, where it counted as a tuning point, it bent the cubic by 302 ppm and moved the fit error to 155 ppm and the step error to 10.4%. The step's stop now lies 0.3 of a step past the first grid, off both, and the same run at dc6fc4c ran once at the default chgtol at both corners, with a fit residual of 5.8 ppm at tt and 68 ppm at ss_cold.

Four periods a fit point
   Four periods after a 4 ns skip, read from the same control-start records of the fit as ten periods after 5 ns, differed from them by −86, +56, −30, +42 and −28 ppm (closed-loop bench at tt and ss_cold at e58631b, seed 11), because the feedback divider loads the ring once every 16 periods and four periods do not average that. This misses the 20 ppm that the cut needs, so the fit keeps ten periods after 5 ns.

Pump reference started from the lean fit
   The transistor runs still started with net UP charge after the pump's shared nets were taken from the core operating point. At the restart of the tt run at e58631b, ``iref_cp`` stood at 0.3046 V against 0.3475 V at the core operating point, because the first release run took the nets inside the bias's pump reference from the fit's lean ring state, in which the stand-in diode on ``iref_cp`` sets them: the reference's gate line ``pbias`` started at 0.3007 V against 0.4900 V, was still at 0.4432 V at the restart, and dragged ``iref_cp`` down with it while the reference's loop recovered (closed-loop bench at tt, seed 11, restart state against ``core.log``). The DN masters were starved, so the first two detector events at fb−ref of −5.6 ps gave 0.25 fC and 0.19 fC of net charge, with 0.44 mV on ``vctrl`` in the first cycle, where the macro at rest gives about 0.01 fC. The ring then ran fast and fb moved 5.3 ps earlier over four cycles before the loop pulled it back, which is what the base run's drift and the 0.4 to 1.0 mV per event had shown. The first release run now takes every net of the pump reference from the core operating point as well. In the tt run at 45a7439 those nets stood within 0.1 mV of the core operating point at the restart, the two cycles before the step moved 0.006 ps, and their charges put the start 1.3 ps and −0.1 ps from the macro's own static phase.

Ring cycles counted across the step
   With the 200 ps step the transistor run counted 15 and 17 ring cycles in some reference cycles, so ``locked`` read 0 and the bench printed no power (closed-loop bench at tt at 45a7439, seed 11). The counting windows ran between reference edges, and the step moves the reference by 0.8 of a ring period, past the half period that the windows keep from the ring's edges. The ring cycles are now counted between the feedback edges paired with the reference edges, which read 16 in every cycle of the same record.

Static phase from the line through every cycle
   A line of each cycle's charge against fb−ref through all ten cycles of the tt run at 45a7439 put its zero at 0.06 ps with the drawn 0.3 pF on ``vctrl`` and at −6.94 ps with the node's capacitance fitted (0.40 pF), and left residuals of up to 0.15 fC that follow one another from cycle to cycle after the step. The long DN pulses of the step move the pump's servos off their rest, so a cycle's charge there depends on the cycles before it as well as on its own phase. The line now gives only the pump's gain (15.39 µA, against 15.21 µA of DN from the pump deck) and the node's capacitance, and the macro's static phase comes from the two cycles before the step, at rest, which read −6.04 ps against the settling run's −4.85 ps.

Settling run's fb edge faster than the macro's
   With the restart at rest, the macro's own static phase still lay below the settling run's, by 1.2 ps at tt and 4.6 ps at ss_hot (−10.30 ps against −5.70 ps), so the transistor run at ss_hot started 5.5 ps from rest (closed-loop bench at ss_hot at 37dbe14, seed 11). Its ``fb`` edge took 17.0 ps from 20% to 80% at the detector, where the settling run's behavioural divider gave 9.8 ps, and the detector's flops answer a slower edge later. The same settling deck with the behavioural edge slowed to 17.2 ps settled at −9.00 ps (standalone probe, ss_hot). The settling run now follows the release run and takes the macro's measured rise time for its behavioural ``fb`` edge.

Release run stopped on a time step at ff_cold
   At ff_cold the first release run stopped with "timestep too small" at 12.2125 ns, 80 ps after its test edge, with the step cut to 6e-24 s and ``xpll.vlo`` named (closed-loop bench at ff_cold at 37dbe14, seed 11). Its retry at chgtol 1e-17 C ran through, but its steps averaged 2.1 ps, so the ring ran 1456 ppm fast of the fit, the restart moved ``vctrl`` by −1.0 mV to match, and the transistor run at the default chgtol then drifted 5.4 ps over the two cycles before its step. The same deck stopped at the same instant with itl4 at 50, with gmin at 1e-11, without KLU, with xmu at 0.49, with tstep at 0.8 ps and with the test edge 10 ps later, and at 6.35 ns with the cap at 4.995 ps (standalone probes). A release run that stops so now keeps what it stored up to 0.5 ns short of the failure, and the next release run goes on from there at the same numerics.

Transistor run stopped on a time step at ff_cold
   With the release run gone on past its own failure, the transistor run at ff_cold stopped with "timestep too small" at 25.18 ns, at the step's fifth detector event, naming ``xpll.xbias.x`` (closed-loop bench at ff_cold at 2855abb, seed 11). Its retry at chgtol 1e-17 C ran through in 1218 s of CPU against 293 s for the 25 ns before the failure, but its ring ran fast of the restart's correction, so fb moved 5.55 ps earlier over the two cycles before the step, ``start_offset_ps`` read 9.31 ps and ``step_error_pct`` 11.88%. Going on at the same numerics did not help here: the same run again stopped at the same instant, and the rest of it, started from the state stored 1 ns before that detector event, stopped 12 ps before the event's reference edge, again naming ``xpll.vlo`` (closed-loop bench at ff_cold at 8d1cb94, seed 11), so the failure belongs to that event at the default chgtol and not to the history of steps. The transistor run now stores its state 0.5 ns short of the failure by a rerun at the same numerics, takes 1 ns about the failing event at 1e-17 C and goes on at the default chgtol. So run, ff_cold took one such window, ``start_offset_ps`` read 0.90 ps, ``step_error_pct`` 3.03% and the bench 1672 s of CPU (closed-loop bench at ff_cold at 7e97ef7, seed 11). The same kind of failure, at a ladder tap or the pump reference's node after a detector event, stopped the release runs and the settling deck at 1e-16 C (entries above and below). It is not a circuit event: the stop comes at the same instant after every reference edge, with the step collapsed to 6.25e-24 s, the resolution of time at 17 ns, and a rerun of the same fine-window deck at the default chgtol ran through on the same time grid with UP, DN, the reset, the wide chain and the pump's comparator switching cleanly and ``vlo`` flat at 0.2100 V (probe at ff_cold recorded in the design review, section Review of the quiet bias). It is trapezoidal numerics on the grid that the reference's breakpoints restart, so the fix lies in the bench's numerics and not in the circuit. In the CI run of 6d1e29f, with the settling run over 40 cycles, the stop came back at the same instant of each reference cycle after the step (17.39, 21.39, 25.39 and 29.39 ns, each naming ``xpll.vlo``), and the bench failed at its fourth window, where three were allowed. A 20 fF capacitor on ``xpll.vlo`` in the deck of the CI run of f77310b stopped at the same instant as without it (standalone probe at ff_cold), so the tap named is not the cause. The bench now allows one window for each detector event after the step, eight in all, and the CI run of 3d3647a took five at ff_cold, with step_error_pct at 3.51% against 3.57% with two. Each window runs the ring about 1500 ppm fast for 1 ns, so eight would move fb by about 12 ps against the 200 ps step.

Shorter skips in the fit
   Ten periods after a 3 ns or a 4 ns skip, read from the same control-start records as ten periods after 5 ns, differed from them by up to 49 ppm at tt, 29 ppm at ss_hot and ff_cold and 32 ppm at ss_cold (closed-loop bench at 45a7439 and 37dbe14, seed 11), over the 20 ppm that a cut needs, so the fit keeps its 5 ns skip.

chgtol of 1e-16 C in the settling run
   The settling deck at ss_hot with chgtol at 1e-16 C stopped with "timestep too small" at ``xpll.vlo`` 37 ns into its run (standalone probe of the deck at 37dbe14), so the settling run keeps 1e-17 C.

One transistor run a corner
   To bring the bench toward 150 CPU-minutes over five corners, the base run and the common part went, and one transistor run a corner takes a 200 ps step, about 40 times the old base run's drift at tt, with the behavioural loop checked for half the step. The band search predicts the band from the first three bands, which saved two to four band points a corner. At the A/B's numerics the bench took 1859 s at tt and 1912 s at ss_cold with base and step runs (dc6fc4c), and 1482 s at tt and 1583 s at ss_hot in this form (8d1cb94 and 2855abb), but 3151 s at ff_cold, where the transistor run's retry at 1e-17 C took 1218 s (entry above). The fit (432 to 665 s) and the settling run (421 to 562 s) are now the largest parts, and neither could be cut by the probes recorded here.

Closed-loop bench over its share after the bias grew
   With the redesigned bias the bench took 159.8 CPU-minutes over five corners and 41 minutes at ff_cold (CI run of f77310b), against 150 aimed. The settling run started 30 ps off lock at the detector and still moved 0.1 ps over its last 20 of 100 cycles at tt. The first release run spent its first 100 Newton iterations on a direct solve that never converged at tt and ff_cold before gmin stepping solved it, and a transistor piece that stopped on a time step ran again from its start to store its state. Fixed by starting the settling run 2 ps off lock at the detector beyond the reference buffer's delay, over 40 cycles, where its last 20 moved 0.02 to 0.11 ps, by solving the first release run's operating point with gmin stepping alone, by keeping every vector of the transistor run so that a stopped piece gives its own state, and by ending the control step's record 12 ns after the step. The CI run of 6a3b243 took 67.0 CPU-minutes for the bench and 17 minutes at ff_cold, partly on a quieter machine (the same transistor run at tt took 288 s of CPU against 493 s), and the CI run of 3d3647a, on a slower one and with five fine windows at ff_cold, 126.2 CPU-minutes and 34.3 minutes at ff_cold.

Shorter cold start in the fit
   To pay for the trim's two ring points, the fit's cold start in band 15 was cut from 12 ns to 8 ns, where its own ten periods read within 10 ppm of their 12 ns value at tt. At ss_cold the chain of band starts below it then read the chosen band 10 at ``vmid``, a tuning point at the lock voltage, 9.7 ppm low (4.001901 against 4.001940 GHz), and band 11 9.4 ppm low, and ``fit_error_ppm`` read 16.1 ppm against 0.48 ppm in the CI run of f052b5e (closed-loop bench at ss_cold at e66721d, and the fit's band points at 12 ns and 8 ns in standalone runs of the bench's ring runner on that run's netlist, seed 11). The release deck of that run at pump code 8 in place of the trimmed 5 ran its ring within 1 ppm of the bench's release (standalone probe), so the code does not move the fit error. The band starts skip only 0.3 ns, so they keep what the cold start has not settled. The fit keeps its 12 ns cold start.

Loop run at the pump's design code
   The bench ran its transistor loop at pump code 8, while the trim rule on the fitted counts gives code 6 at tt for N = 16 (model bench), so the macro was never run in the state that calibration leaves it in, and its fit's divider, ``vctrl`` step, release windows and transistor record assumed a 4 GHz ring. The code now comes from the logic's rule on the fit's own counts at ``vlo`` and ``vhi``, with ``TRIM_K`` read from the logic's source, and every time of the bench is a number of reference or ring periods of its target. At tt the counts read 142 and 225, code 6 (closed-loop bench at tt at 53914cc, seed 11).

Release test edge placed for N ring cycles to the first fb edge
   At N = 12 the release run expected the divider's first ``fb`` edge 12.5 ring cycles after its reset, where the divider starts on its shortest count of 8 below N = 16, so the test edge fell 0.74 ns before an ``fb`` edge, no idle restart was left, and a second release run of 8.5 ns followed at 68 s of CPU (closed-loop bench at tt at 70ce22d, N = 12, seed 11). The expected first edge now comes from the divider's shortest count.

Time-step stops at tt at N = 12
   At N = 12 the transistor run at tt stopped with "timestep too small" at 17.48 ns and again at 21.48 ns, 0.28 ns after the step's third and fourth detector events, with the step cut to 8e-24 s and ``xpll.vlo`` named, the kind of stop that ff_cold shows at N = 16 (entry "Transistor run stopped on a time step at ff_cold"). The bench's windows at 1e-17 C took both, and the run locked with ``step_error_pct`` at 2.52% (closed-loop bench at tt at 70ce22d, N = 12, seed 11).

Settling deck's operating point with doubled wire loads
   With ``wire_cap`` at 0.30 fF the closed-loop bench at ff_cold stopped at the settling deck's start state: its operating point, solved with gmin stepping first (``noopiter``), failed dynamic gmin, true gmin and source stepping, and the deck gave nan on every node (closed-loop bench at 4c767ae, ff_cold, ``--at wire_cap=0.30e-15``, seed 11). Capacitors do not enter an operating point, and the deck differs from the one at 0.15 fF, which converged, only in the lock voltage and oscillator fit that it is given, so the failure is one of the solver's path, not of the circuit. The same deck with Newton iteration first converged, with ``vbn`` and ``vbp`` within 6 µV of the core run's operating point. The bench now goes again once with Newton iteration first where the start state fails.

Oscillator bench
----------------

Restart held at the old band code
   A run started from another band's end state first held every node of the band decoder at the old code, so the newly selected capacitors stayed switched off at the start and their plates discharged through the 200 kΩ pull resistors. Band 9 read 3.44 GHz in its first nanosecond against 3.206 GHz settled (standalone probe, tt, seed 11). Solving every plate again lost the ac part that the off plates carry, and the band read 1.2% high. The decoder's nodes are now solved again, and each switch that changes takes the plate voltages of the nearest switch of its bank that already holds its new state.

Bias solved again under a held ring
   A start at a new control voltage that solved the bias in the same operating point that held the ring's node voltages found a low-current state (vbn 0.28 V against 0.41 V), and the ring stood still for 7 ns (standalone probe, tt, seed 11). The bias now comes from an operating point of its own at the new control voltage, with nothing held, and the ring from the end state of the same band at another control voltage. The frequency then starts 0.075% high and settles within about 4 ns, so such a start skips 5 ns.

Trapezoidal steps of 11 ps and more
   With a maximum step of 11 ps or 20 ps, cold starts in the low bands failed with "timestep too small" at the ladder tap that feeds the swing target (standalone probe, tt). The step is capped at 10 ps.

Frequency read low at 50 steps a period
   At a fixed start state, band 10 at vmid read 3.5993 GHz at 50 steps a period, 3.6088 GHz at 100 and 3.6112 GHz at 200 (standalone probe, tt, seed 11). The error goes as the square of the step, so 50 steps a period reads about 0.34% low. Every frequency point runs at 0.9 to 1.01 of 50 steps a period and records its steps, and two runs that are compared use the same step. The loop bench's fit ran at a 5 ps cap, about 50 steps a period at 4 GHz, while its whole-macro runs took about 2.5 ps steps under truncation control, which accounts for about 0.25% of the 0.29% to 0.36% by which the macro ran fast of the fit.

Operating points torn by solver notes
   ngspice writes its gmin-stepping notes unbuffered to stderr, and they landed inside the buffered print lines of the operating point before, so a node voltage went missing from the parsed log. State and operating-point values are now printed into files of their own.

Band decoder table through gmin stepping
   With ``noopiter`` every one of 16 operating points went through gmin stepping, and the decoder table took 22 s of CPU. It now comes from one transient that steps the decoder alone through the codes (5 s).

Runs one period short
   A run sized for 10.5 periods at its lowest expected frequency held only nine whole periods when its first edge fell late in the first period, and ran again. Runs are now sized for 11.1 periods.

Chained points all run twice
   A retried point took the kind of its retry, so the next band in its chain no longer found the band ratio of the step before, sized its step from the parent's frequency and missed the step range, and every chained point ran twice (ring bench at tt). The planned kind is now kept apart from the kind of each attempt.

Step cap raised to 40 ps
   To run every band at 50 steps a period, the cap was raised to 40 ps. Warm band starts then failed as the cold starts had, for example band 2 at vmid at 13.7 ps with "timestep too small" at ``vswtap`` 2.4 ns into the run, and went again at half the step (ring bench at tt). The same deck failed at the same time with itl4=50 or trtol=20, and earlier with xmu=0.49 or reltol=2e-3 (standalone probes). The node is a tap of a few hundred ohms with 0.3 fF on it. The cap is back at 10 ps, which costs the bands below 2 GHz more steps a period.

Every point in the whole macro's context
   Each frequency point ran the 573 devices of the macro variant, with the whole pump and its decoder, at 34 ms to 36 ms a step, and the bench took 29 to 43 CPU-minutes a corner (CI run of the oscillator bench). The points now run in the lean context, in which a 20 nm diode stands for the pump's input on ``iref_cp``, at 526 devices, and the bench checks the lean context against the whole macro at one point at every corner.

Lean context without the hold mux
   The first lean context padded the idle hold mux as well. At ss_hot its band 15 at vmid then read 345 ppm slow against the whole macro from the same start, because the mux's leakage through its parking gate pulls the main ladder's ``vmid`` up by 0.6 mV in the whole macro, and ``vmid`` is the V-to-I's reference (ring bench at ss_hot, 0.38 V against 0.35 V on ``iref_cp`` as well). With the hold mux kept whole the same check read −3 ppm (standalone probe from that run's end state). At tt the first context had read −4.5 ppm.

Operating point lost at ss_hot
   In CI the oscillator bench at ss_hot exited 1 on the operating point at vlo that starts the vlo chain, after 82 s of CPU, while the same point took 1 s in the bench's run here, and the log was not kept. Any failed run or operating point now goes again by count (half the step, then a quarter with gmin, itl1, itl4 and chgtol set) before the bench fails, and every retry is printed with its cause.

Operating point of a draw with the hold mux
   With the hold mux kept in the lean context, the operating point of seed 1 at tt failed through gmin stepping, source stepping and the transient start, and failed again with gmin, itl1 and itl4 set, because the deck had no slot for the retry's options (spread bench at tt). The operating-point deck now takes them, and a retried operating point starts from ``.nodeset`` on the bias nodes of an earlier one.

Context check read without its state
   The whole-macro deck of the context check printed the end state of the lean deck's nets, ten to a print line, and one of them was a node of the diode that stands for the pump, which the whole macro does not have. ngspice dropped that whole print line without an error, so ten node voltages were missing and the check failed (standalone probe, tt). The whole-macro deck now prints and starts from only the nets that it has.

Decoder outputs from tied kit buffers
   Two kit buffers with their inputs tied to the rails, each decoder output switched to one of them through 10 Ω, cut the lean deck from 478 to 380 devices but added 100 RC nodes of the extracted buffers. Its steps took 23 ms against 25.5 ms for the lean deck run at the same time on a loaded machine, and band 14 at vmid read about 100 ppm lower after a different cold start (standalone probe, tt). The saving did not justify replacing the decoder's own drive of the bank gates, so the lean context keeps the decoder.

Oscillator bench over its CPU share
   The bench took 2373 s of CPU at tt against a share of 12 CPU-minutes a corner (ring bench at 8d5cfd6, on two cores shared with another run), and 1604 s to 2170 s a corner in CI. Its 50,524 time points were 48 band points and 6 curve points of ten periods each after their skips, four control starts of 5 ns, a 12 ns cold start and the context check, at 3.6 iterations a step on 638 devices. Solver options saved at most 7% of the iterations. The bench now reads four whole periods, leaves the divider input stages out, drives the band decoder's outputs from sources (453 devices) and skips 3 ns after a control start. It took 905 s of CPU at tt on 27,289 time points, every band point within 60 ppm of the run before but for the top three bands at vlo and vhi (up to 128 ppm) and band 0 at vlo, which the run before had read at half the step (ring bench at ab94850, shared likewise).

Whole macro started with fb free
   With the divider input stages padded in the lean deck, the context check's whole-macro run started with every divider net held at 0 V but ``fb`` free, because ``fb`` is a port of the macro and only nets inside the dividers were held. Its transient operating point failed through gmin and source stepping, with "timestep too small" at ``xpll.vlo`` (standalone probe, tt, seed 11). Holding ``fb`` at 0 V as well let the same deck start. The whole macro's start now holds every net that only divider devices drive, the macro outputs among them, and never a net that the deck drives.

Points failing above 8 ps at ff_cold
   At ff_cold every band point whose step lay above about 8 ps (bands 0 to 2, 8.2 ps to 10 ps) stopped with "timestep too small" at ``xpll.vlo`` and went again at half the step, while points at 7.4 ps ran (ring bench at ff_cold, seed 11, at e5f764c). Each of the five failures cost the failed run and a run at twice the time points. After a failure the rest of its chain and every later call now take at most half the failed step, the step of the failed point's own retry, so two points failed where five had. With 0.85 of the failed step band 0 at ``vlo`` (range_low) read 980 ppm lower than after its own failure, and with half of it 107 ppm higher (ring bench at ff_cold, seed 11).

Control start run twice for its step
   A control start took its step from 1.1 of the frequency it guessed from the design gain and kept only a reading within 0.9 to 1.01 of that. Band 15 at ``vhi`` landed at 0.984 of its guess at tt and at 0.987 at ff_cold, and ran again from its own end state (ring bench, seed 11, at e5f764c). A control start lands at 0.97 to 1.06 of its guess over the corners, so its step is now set for 1.06 of it. The reading then comes after 3 ns of settling, not after the 4.7 ns that the run again had added, and band 15 at ``vhi`` reads 200 ppm higher at tt.

Cold start run three times at ff_cold
   The cold start runs at 5 ps, 17 steps a period in band 15 at ff_cold, where trap reads 2% low. The run again from its end state took its step from 1.003 of that reading, found 2.0% more, missed the step window and ran a third time (ring bench at ff_cold, seed 11, at e5f764c). A run again after a coarse run now expects the frequency higher by the trap error of the coarse step, 8.5 over the square of its steps a period less that at 50.

Top band of the narrowed bank slow
   The first cut of the 9.5% bank took its capacitors from the doubled ring's own table at tt, frequency against the bank's capacitance per node, with the fixed capacitor across the pair counted twice and each switched pair once. Band 0 landed within 1.3% of its target, but the steps fell from 9.65% at the bottom to 8.86% at the top, and band 15 at vmid read 5.520 GHz against 5.763 GHz, which left range_high 4.46 GHz at ss_hot (oscillator bench at a0d4f9b, tt and ss_hot, seed 11). A switched pair sits behind its switch's on-resistance, so near 5 GHz it loads the ring less than the same capacitance across the pair, and the table, taken from a bank whose top bands held mostly switched pairs, overstated what the larger fixed capacitor would give. One correction of every capacitor by its band's error, at the table's local slope, gave steps of 9.41% to 9.52% at tt with band 0 unchanged (oscillator bench at d9146da).

Bank of 9.5% steps short of the drift reserve at its ends
   The corrected bank of 9.5% steps met every range row with 12% to 15% to spare, but with the drift reserve of 25 counts the search flags a target that lies within 13% of the reach's end. At ff_cold band 0 ran 1.7844 GHz at vlo, so 2 GHz (N = 8) counted 171 at vlo where the reserve allows 167, and at the low supply (``--at vdd=0.665``) band 0 ran 1.8775 GHz. At ss_hot band 15 reached 4.60 GHz at vhi, 1.8% above the 4.52 GHz that 4 GHz needs (oscillator bench at d9146da and fa1b042, seed 11). The bank now takes steps of 10% from a band 0 7.6% lower, which keeps the top band at ss_hot within 1% of where it was.

Cold start too short for the narrowed bank
   The cold run of band 15 at vmid was sized from a guess of 1.0 GHz · 1.13^band, 6.25 GHz, where the narrowed bank runs at 3.85 GHz at ss_hot. Its two periods after the 12 ns skip then held two crossings, and the run failed as a ring that does not oscillate instead of running again for its periods (oscillator bench at a0d4f9b, ss_hot, seed 11). Cold runs are now sized from 0.9 GHz · 1.095^band, about 10% below the bank at ss_hot, because a run guessed too slow only runs a little longer.

Drift after a calibration grown with the redesigned bias
   The drift points at tt read -6.58% at 125 °C and +7.40% at -40 °C with the redesigned bias, against -4.95% and +4.87% with the first one, so the worst drift after a calibration grew from 12.7% to 18.5% and needs 36 counts of reserve where the band search keeps 25 (CI run of 83cc55a, oscillator bench, band 11 at vmid). Not fixed.

Drift reserve at ss_hot taken from a precheck
   The oscillator guide said that ss_hot holds the 4.52 GHz at ``vhi`` that 4 GHz needs in its band for the drift reserve, with 1.0% to spare, from band 15 at 4.563 GHz in the runs at 56e2660 (oscillator bench, seed 11). Every CI run since read it lower, 4.493 GHz in that of f77310b and 4.436 GHz in those of 4c767ae and 914c728, so at N = 16 band 15 counts 212.9 at ``vhi`` where the reserve asks for 217, and ``band_fail`` rises on every start at ss_hot while the search picks band 15 and the loop locks. The model bench and the logic bench never read ``band_fail`` with the corner's own fits at N = 16 at ss_hot, so nothing flagged it. The oscillator guide and the control logic guide now say that ``band_fail`` rises at N = 16 at ss_hot, with the figures of the CI run of 914c728.

Model bench
-----------

Bandwidth above 12 MHz after trim
   The trim target of 5.0e3 A·Hz/V (K = 1843) came from the linear loop without the vctrl-to-frequency delay and pole. With them the bandwidth came to 12.05 to 12.64 MHz at tt and 14.61 to 15.20 MHz at ss_hot (model bench, seed 11), because the control path's phase lag raises the -3 dB point and is more than twice as slow at ss_hot. The target is now 3.85e3 A·Hz/V (K = 1419), chosen on the linear loop with the fitted delay and pole so that the fastest and the slowest corner lie equally far inside 8 to 12 MHz, and the bench prints each corner's window of gain.

Trim range short of 0.7 of the gain
   With K = 1843 the logic bench's design Kvco/N trimmed to code 8, so 0.7 of it asked for code 16.9 and clipped at 15 with ``trim_fail`` (case ``trim_x0p7``). The logic bench's design reach is now 2/11 about ``vmid``, which trims to code 4.3 at K = 1419, and 0.7, 1.0 and 1.25 of it give codes 13, 5 and 0 against 12.96, 4.87 and -0.23.

Bench CPU spent on cold starts and a second step record
   The bench took 1650 to 1791 s of CPU a corner, 1457 to 1569 s of it in 51 to 53 ring runs (model bench at tt and ss_hot, seed 11). Two of those runs started cold (about 117 s each), because the search bank was rooted at band 12 and the bands above it had no state to start from, and the vctrl step ran twice at ss_hot (93 s and 187 s), because its first record of 12 ns was too short for the corner's dynamics. The bank is now rooted at band 15, so every other band chains down from a measured one, the used bands alone are measured away from ``vmid``, the step record is sized once in ring periods (27 before and 128 after the step, at 25 steps a period), and the ring runs use the runner's lean context. The bench then took 1187 to 1400 s of CPU at tt, ss_hot, ss_cold and ff_hot and 2216 s at ff_cold, still above the 480 s that the CI budget allows, because five ten-period points in each of seven used bands cost 550 to 700 s on their own.

Step record failing at the swing target's ladder tap
   The vctrl step record at tt, at 25 steps a period and 10 ps, stopped with "timestep too small" at ``xpll.xbias.vswtap`` 0.8 ns after the step (model bench at tt, seed 11), and a band 2 point at ff_cold failed the same way at 8.5 ps. The runner retries its own points by count, but the bench ran the step record once. The record is now capped at 8 ps and runs once more at half the step when it fails.

Bench failing late at ss_cold
   In an earlier CI run the bench exited 1 at ss_cold after 2186 s of wall time, with no cause kept. Its late stages were run again on the present circuits at ss_cold with the old trim constant 1843 (the cold starts at N = 8 to 16, the pump at each trimmed code and settled vctrl, both modulated runs, and the linear loops at one LSB each way and half a period of sampling delay, standalone probe), and all of them passed. The likeliest cause is the failure of the entry above: at that time the step record, the bench's last ring run, had no retry, and a ring point had at most two retries shared with its sizing reruns. The step record now has its own retry, and the runner retries every failed run by count. The bench then ran through at ss_cold (model bench, seed 11).

Gain window lost at 100 kHz
   At ss_hot the bench failed after every other figure, because the gain window's search tried 0.2 of the trimmed gain, where the zero lifts the transfer 1% above 1 at 100 kHz, the start of the .ac grid (model bench at ss_hot, seed 11). The window's own grid now starts at 1 kHz.


Band chosen without a fit
   At ff_hot the cold starts chose bands 4, 5 and 11 at N = 8, 9 and 16, where the bench's replay of the search had predicted 5, 6 and 10 (model bench at ff_hot, seed 11). Band 4 counted 60.2 and band 5 67.6 for 2 GHz, 3.8 and 3.6 counts from the target, and the logic's whole counts tied and kept c. Those ratios then ran on tunings scaled from a neighbouring band, and their slope at the lock voltage was not fitted. Where c and c + 1 lie within a count of equally near a target, the bench now fits both.

Trim target set for the old control path
   The trim target of 3.85e3 A·Hz/V was chosen for the control path's delay and pole of the first bias (1.9 and 1.6 ns at tt, 4.2 and 3.4 ns at ss_hot). The redesigned bias answers in 1.07 and 0.46 ns at tt and 0.98 and 0.32 ns at ss_cold, so the trimmed loop came out at 7.39 to 7.84 MHz at tt and 7.44 to 7.63 MHz at ss_cold, under the 8 MHz of bandwidth_low (CI run of the whole sign-off, seed 11). At ss_cold the trim also clipped at code 0 for every N, because the ring's Kvco/N lies above the range that code 0 can trim. The target is now 4.9e3 A·Hz/V (K = 1806), 1.273 of the old, from the present control path (the model guide, section Trim target). It trimmed tt to codes 5 to 7 and 9.23 to 9.95 MHz and ss_cold to codes 2 to 5 and 8.43 to 9.75 MHz, without a clip (model bench at a5506e8, seed 11). On that run's Δc of 87 to 98 counts the rule at K = 1419 would ask for codes -1.47 to 0.30 (by calculation), so the clip at code 0 was what held ss_cold under 8 MHz.

Bench still four times its CPU share
   The bench took 2106 s of CPU at tt against the 720 s a corner that the CI allows it: 1491 s in 39 ring points, 214 s in the step record, 239 s in 12 pump runs, 89 s in the cold starts and 36 s in the hold path (model bench at 8d5cfd6, tt, seed 11). Every used band was measured at five or more control voltages of ten periods each, and each new control voltage starts with a 5 ns settle. The bank scales the ring's load and leaves the shape of its tuning nearly unchanged, so only the bands of N = 8 and N = 16 are now measured away from ``vmid`` (at ``vlo``, ``vhi`` and one grid point), and every other used band takes their shape, interpolated in its frequency at ``vmid``, with one check band. Points ran four periods, the cold start skipped 6 ns instead of 12, the step record ran 56 periods after the step instead of 128, the pump pulses lasted 0.5 ns instead of 1 ns, and ratios that trimmed to the same code within 10 mV of vctrl shared a pump run. The bench then took 839 s at tt, 449 s of it in 17 ring points, with every band, code and lock time unchanged, the lowest bandwidth 0.55% lower and the control path's pole 5% longer (model bench at tt, seed 11, with the check band at ``vlo`` and ``vhi``, before the last cuts of 751fe0d). Points now run three periods, the cold start skips 4 ns, the check band runs at ``vlo`` alone, where it missed by 356 ppm against 18 ppm at ``vhi``, and trimmed pump runs are shared within 20 mV.

Shape check stopping the bench at ff_cold
   At ff_cold the check band 3 at ``vlo`` stood 2095 ppm off the shape interpolated between bands 0 and 6, against the 2000 ppm that the bench accepts, so the bench exited 1 after its ring points and every model row at that corner had no figure (model bench at a5506e8, seed 11). The bank bent the shape more between bands 0 and 6 than between bands 4 and 10 at tt, so the linear interpolation missed by more. Widening the check would have let an untrusted shape into the loop gain, so the bound stays. Where the check misses, every used band is now measured at the shape bands' points and takes its own cubic, and the bench goes on. After the pump reference and servos changed the mismatch draws, ff_cold chose bands 0 to 5, the check band 3 stood 453 ppm off the shape of bands 0 and 5, and the bench ran through with the shape (model bench at d645771, seed 11), so the full fit was not needed there. ``fitted_bands`` gives the number of bands fitted in full.

Step record too short for the slower control path
   After the pump reference and servos changed the mismatch draws, the control path fitted slower (1.33 and 0.96 ns at tt against 1.06 and 0.48 ns at a5506e8), and at ss_hot the fitted step response reached only 0.957 of its step 0.75 of the way into the record's 14.9 ns after the step, so the bench stopped after its ring points (model bench at d645771, seed 11). A record in which the fit does not settle now runs once more with twice the periods after the step.

Logic bench's design reach too narrow for the new trim constant
   With K = 1806 the logic bench's design reach of 2/11 about ``vmid`` put the design Kvco/N at code 10.4, so 0.7 of it asked for code 21.6 and clipped at 15 with ``trim_fail`` (case ``trim_x0p7``, by the bench's own rule on its whole counts). Its reach is now 2/9, near the ring's own, which puts the design gain at code 5.2, and 0.7, 1.0 and 1.25 of it trim to codes 13, 6 and 0 against 12.67, 5.50 and 0.42.

Band 0 and the step record at ff_cold read at the step that a failure left
   With the decoder and the divider stages in the ring decks, band 0 at ``vmid`` and at the grid point and the step record failed at ff_cold at 7.8 ps to 8.2 ps and read again at half the step. With the lean decks of the oscillator bench the same runs went through at their planned steps. Band 0 then read 0.19% lower at both points, as trap's error at 52 against 130 steps a period, the step record fitted the gain 3.0% lower, and the trimmed bandwidth came to 9.29 to 10.25 MHz against 9.39 to 10.26 MHz (model bench at ff_cold, seed 11, at e5f764c and with the lean decks). With those points held at their half steps and the record at 4 ps, the lean decks gave 9.39 to 10.27 MHz. Which points fail also changed with a control start's margin, a rerun's step and a cap after a failure, and three such runs read 9.29 to 9.59 MHz at N = 8, because the cubic through band 0's four points turns a 0.06% change of one point into 2% of the gain near ``vlo``. The bench keeps the lean decks and the runner's retry by count, so at ff_cold its bandwidth is reproducible to about 0.2 MHz. This is not fixed: it needs every point of a fitted band, and the step record, at one number of steps a period at every corner, or a fit that does not pass exactly through four points.

Noise bench
-----------

Two bias kicks on a fast bias
   With 4 fC and 2 fC the two kicks on each bias node still differed by 24% to 31% of their mean, because the redesigned bias recovers within about a period and a kick's shift then depends on its phase in the cycle, and the gains gave 1.442 of the fitted Kvco at ss_cold (noise bench at 5419dd1, ss_cold, seed 11). That fitted Kvco was itself off: the lock estimate fell 0.3 mV from vmid, and the cubic's slope there came from two nearly equal runs (8.6 GHz/V against 6.4 GHz/V from the vctrl step). Each bias node now takes eight kicks, and a lock estimate within 5 mV of a measured point adds a curve point 20 mV away.

Bias kicks too small for the stiffer bias
   With the redesigned bias, ``vbp`` and ``vbn`` sit behind about 0.2 and 0.3 kΩ at ss_hot, against 9.8 and 1.2 kΩ before, so the 0.1 fC kick on ``vbp`` moved the ring by only 0.003 rad. At ss_cold its two kicks differed by half their mean, and the gains they gave put a vctrl step at 1.457 of the fitted Kvco, so the bench stopped (noise bench at 3dc46c0, ss_cold, seed 11). The kicks are now 4 fC on ``vbn`` and 2 fC on ``vbp``, which move the ring by about as much as the old kicks did on the old bias.

vbp kick too large to pair the runs
   A 5 fC kick on ``vbp`` moved the ring by 141 ps, more than half a period, because ``vbp`` sits on about 100 fF behind the swing amplifier and recovers over several nanoseconds, so the kicked run's crossings no longer paired with the unkicked run's (standalone probe of the bench's ISF runs, ss_hot, seed 11). The ``vbp`` kick is now 0.1 fC and the ``vbn`` kick 1 fC, and both are read 4.5 ns after the kick. A 0.5 fC kick on a ring node moves it by 0.1 to 1 ps.

Drift check tripped by the crossing edges
   Rising and falling crossings of the last stage shifted by up to 26 fs apart after a kick, so a kick near a zero of the ISF (23 fs of shift) failed the recovery check on the alternation alone. Each end of the window now takes the mean of one rising and one falling crossing.

Plot names after an operating point
   ``setplot noise1`` after three operating points selected no plot, because ngspice numbers a noise plot after every plot made before it (``op3``, then ``noise4``), so the bias deck wrote the integrated noise in place of the densities. Every deck now takes ``setplot previous`` after each ``noise``, which is the density plot of the last analysis. Without a points-per-summary argument ``.noise`` also keeps no density of each element, so the bias deck's analyses end in 1.

One tail's current overstating the vbn mirror
   Referred through Kvco over one tail's slope with vctrl, the vbn diode and its mirrors gave 5.0 ps and the replica with the swing amplifier 4.0 ps at ss_hot. A vctrl step moves ``vbp`` with ``vbn``, but the mirror's own noise moves ``vbn`` alone, and with ``vbp`` held the ring's frequency hardly follows the tail current: the tail node's kicks average 0.0014 rad/fC, where the vctrl gain would give about -0.019 rad/fC for one cell. The bias is now weighted at ``vbn`` and ``vbp`` with gains that solve the kicks on both nodes against their DC transimpedances, which reproduce Kvco within 0.4% on a vctrl step. The mirror then gives 0.33 ps and the replica with the swing amplifier 6.1 ps, and the bias total moves from 12.2 to 12.0 ps (noise bench at 65030ec, ss_hot, seed 11).

Kicks too small for the doubled ring
   With every fin and band capacitor of the ring doubled, a 0.5 fC kick moves a ring node half as far, and at ss_cold one kick near a zero of the ISF shifted the ring by 25.8 fs while its window still moved by 27.7 fs, which failed the recovery check (noise bench at a0d4f9b, seed 11). The kick charges now scale with the ring (1 fC on the ring nodes, 2 fC on ``vbn`` and 0.2 fC on ``vbp``), which keeps each kick's share of the node's charge as before.

Step record too short at ss_hot again
   The model bench's first step record (56 periods after the step) left the fitted response at 0.940 of its step three quarters of the way in at ss_hot, as the model bench met before, and its second record cost 84 s after the first's 50 s. Starting with the longer record at both slow corners then cost 153 s at ss_cold, whose control path (1.47 and 0.75 ns) settles within the first record (noise bench at 65030ec, seed 11). The bench keeps the model bench's order: the first record, and the longer one only where the fit does not settle.

Noise decks without solver statistics
   In the CI run of 8673b0d the noise bench stopped at ss_hot and ss_cold after its kicked runs with "the log gives 0 totals of Newton iterations". The ring runner had begun to read every run's Newton iterations from ``rusage all`` in its log after the noise bench's last standalone run, and the ISF and bias decks printed none, so the jitter row had no value. Both decks now end their analyses with ``rusage all``, the bias deck's log is read as an operating point's, and a unit test checks both templates for the line.

Bias kick window past the next kick at ss_cold
   In the CI run of 83cc55a the noise bench stopped at ss_cold on its recovery check, because the delay after the ``vbp`` kick at 121.4 ns still moved by -277 fs against its shift of 537 fs. By then the kicks had delayed the kicked run by about 25 ps, a tenth of a period, and each window ended at the next kick in the reference run's time, so its last crossing already fell after the next ``vbn`` kick in the kicked run, whose first response moved it by about -280 fs. A kick with a small shift then failed the check. The windows are now placed on the kicked run's crossing times, with a unit case, and on that run's waveforms every window passes, the largest drift being 25 fs.

Bias gains off the vctrl step at ss_cold
   With the kick windows corrected, the noise bench at ss_cold went through its kicks and then stopped on its gain check: the gains that the kicks give at ``vbn`` and ``vbp`` put a vctrl step at 1.198 of the fitted Kvco, where 15% is allowed (CI run of f77310b). The same check read 1.14 before the bank was narrowed (noise bench at ea6006a). With the fast bias a kick's shift depends on where in the cycle it lands. The eight ``vbp`` kicks of that run read +0.002 to −0.035 rad/fC about a mean of −0.019 rad/fC, with a spread of 0.013 rad/fC, and at 24.382 periods apart, with the ring 0.03% slower than planned, a line's kicks fell on only four phases (0.27, 0.01, 0.76 and 0.51 of a period, each twice), so their mean sampled the sharp part of the response four times over (the run's tables, read again with the bench's own kick functions). Fixed by taking the ring's gains from one run in which the ring's own ``vbn`` and ``vbp`` sit on nets of their own and are stepped 2 mV up and down off the bias's lines, so the ring's frequency over ten periods at each step gives each gain by central differences with every phase averaged. The kicks on the bias lines are kept at four a line, 24.309 periods apart so that their phases step by about 0.618 of a period, and their gains are printed beside for comparison. The check of the gains against Kvco stays at 15%.

Flop nodes that only take a bump
   In a standalone probe of the path stages at ss_hot (seed 11), the stages first took every net of a block that crossed its own mid-swing with at least 0.1 V of swing, and two internal nodes of the kit flop for ``fb``, which only take a coupled bump of 125 and 180 mV when the clock rises, read as edges of 2.3 and 0.3 ps, with slopes of 3.6 and 9.3 mV/ps. They set no edge of the flop's output. A stage's internal nets now need a swing of half the supply, and only the d2s's coupled inputs, listed by name, are taken below it.

Coupled input's deck with the d2s free
   The first deck of a d2s input left every net of the d2s free at its own bias, and the analysis of ``.noise`` stopped with "Too many iterations without convergence" after the operating point had needed gmin stepping, because the cross-coupled rails sit near their metastable point when both slices stand at their threshold (same probe). The deck now frees only the input and the other end of its bias resistor, with the rails held at their levels at the crossing, and converges at once.

Paths record without an fb edge
   After the bias start-up bypasses were merged, the noise bench at ss_cold stopped at its paths run with no fall of the detector's ``qnd`` in the record, because ``fb`` never rose in it (noise bench at d7af953, seed 11). The run started from the lean ring run's end state, which holds the feedback divider at whatever phase of its count that run ended in, and there ``fb`` had last risen at 0.68 ns, so its next edge came at 5.68 ns, after the record's end at 5.49 ns. The code kept the divider's nets from that state, where its comment said they start at 0 V. They now start at 0 V, and the same deck then gave ``fb`` edges at 0.18 and 4.18 ns (standalone rerun of the deck to 12 ns).

Start bench
-----------

Node shunt on the 1 MΩ filters
   With the shunt of 1 GΩ on every node that the other benches use, each node on ``vquiet`` draws 0.3 nA, which holds ``vquiet`` about 0.4 mV a node below ``vmid`` through the ladder's 1 MΩ, and the bypass's two devices added two such nodes. The fixed circuit then read 0.37% at ss_hot, because the bypass held ``vquiet`` at ``vmid``, 1.0 mV above its settled value, from which it relaxes over 12 µs (start bench at ss_hot before c6f3a6a, seed 11). A standalone operating point with the gates removed moved ``vquiet`` by 17 µV at a 1 TΩ shunt. The bench's bias runs now use 1 TΩ, and the point with ``en`` low, whose leakage-held nodes need 1 GΩ, is only the run's start. The other benches' settled ``vquiet`` and ``vtap`` stand low by this shunt, alike in every run of a bench.

KLU on the bias's operating points
   With the fixed circuit KLU failed the operating point with ``en`` low at ss_cold and the ring runner's cold start in band 8 at ``vmid`` at ff_cold, and the operating point at ``vhi`` at tt at a weak shunt, through gmin and source stepping. Each failure came and went with any change of one device, and the default sparse solver converged every one. The bench's bias and ring runs use the default solver, since its ring runs compare the ring only with itself. The oscillator runner's runs in the other benches keep KLU and go once more on the default solver after their last retry, which the oscillator bench's cold start in band 15 at ``vmid`` needed at tt with the fixed circuit (oscillator bench at 445b631, seed 11).

Held start of the filter nodes
   The run from enable first started with every node held at the point with ``en`` low, at the 1 GΩ shunt, which left ``vtap`` 0.41 mV low at ff_cold and 0.55 mV at ss_cold, and the trim's window at ``vlo`` read 0.14% and 0.16% from it (start bench before c6f3a6a, seed 11). ``vquiet`` and ``vtap`` now start from the 1 TΩ solution, and the same windows read 0.057% and 0.031% (start bench at c62e52d).

Time-step stop on vlo after enable
   At ff_cold the bias's run stopped 0.24 ns after ``en`` rose, naming the ladder tap ``vlo``, with the step at 1.25e-21 s (start bench at 6c3fda1). At half the step cap it ran through, and the bench runs such a run again at half its cap, twice at the most.

Bypass gates and the pump bench's operating point
   With the bypass gates on slvt devices (32 + 32 fins on the tail bias's filter, 8 + 8 on ``vquiet``) the pump bench's run of the pump's units at code 4 at ``vmid`` failed its operating point at tt with mismatch off, and removing either gate made it converge (pump bench at c6f3a6a). With lvt gates of 48 + 48 and 8 + 8 fins, 0.2 to 0.3 kΩ and 1 to 1.6 kΩ, it converges, and the pump's units read as on the circuit before the bypasses to four digits (pump bench at tt on the circuits of 445b631 and 6cb0c9e).

Reset released on a fresh supply
   The V-to-I's reference ``vtap`` is the ladder's tap through 1 MΩ into 10 pF, and the ladder runs from ``vdd`` with no enable, so ``vtap`` charges with the supply alone, with a time constant of 10 µs at tt and 14.4 µs at ss_hot's spreads. With ``en`` rising 100 ns after a supply ramp, the first search window, 154 to 410 ns after ``en``, finds ``vtap`` at only 2% to 8% of its settled value over the corners (by that time constant alone), and the search and trim count a ring on an unsettled bias. The start bench starts from the operating point with ``en`` low, as a supply that has long been up leaves it, so it never saw this, and no bench of the project runs a power-up from 0 V. The README now asks for ``rst_n`` to stay low until the supply has been up for the wait in its section Start-up sequence, 10.4 time constants at ss_hot, which leaves ``vtap`` within about 15 µV of the state that the bench starts from (by the same calculation). The circuit is unchanged.
