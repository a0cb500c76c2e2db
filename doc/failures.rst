Design failures
===============

Each failure met while building the schematic, with its cause and its fix. Figures are from
schematic runs of the benches named, at the typical corner unless a corner is given.

Channel and bias loop
---------------------

Operating point off by 12 mV across M1
   amp_ac printed delta_mv of 12. The cap_cmim model puts 55 mohm in series with its PLUS
   terminal, and on the tera-ohm inverting input that resistor leaves femtoamperes of round-off
   in the node equation, which M1 then carries. Every capacitor on the inverting input now has
   its MINUS plate there, and delta_mv fell to 0.15.

Noise of 8.6 uV
   amp_noise showed each 2 um folding source adding 5.3 uV of flicker. Each folding source is
   now four VBP-unit lengths in series (8 um of channel), which gives 4.3 uV. The folding
   sources therefore differ from the single-device form of the bias line and carry 2.98 uA
   instead of 3 uA.

Bias loop unstable
   bias_stb gave a phase margin of -13 degrees. The first and second stages of amplifier A
   had similar transconductance, so the Miller right-half-plane zero sat near the crossover.
   The input pair was made long (4/20 um), and Cc of 2 pF was given a nulling resistor near
   1/gm of the output device (80 kohm). A first nulling resistor of 200 kohm flattened the loop
   gain near 2 and gave only 34 degrees. The margin is now 74 degrees.

OTA bottom mirror in triode
   The mirror devices had 0.28 V across them against a VDSAT of 0.41 V. VBNC was raised to
   1.28 V by a longer diode.

R longer than computed
   The first rhigh length gave 104 kohm because of the head resistance. It was shortened to
   30.5 um for 97 kohm.

Buffer
------

Buffer bandwidth twice the plan
   The 20/1 um NMOS pair runs near weak inversion, so its gm of 0.15 mS put the unity-gain
   frequency near 6 MHz. 3.7 kohm of rhigh degeneration on each side brings it to 3.2 MHz,
   at a cost of 37 mV of tail headroom.

Shared bias line kicked by the buffer
   With the tail and output sink gated from VBN, a falling 1.3 V step pulled VBN down 30 mV
   and it took about 1 us to recover, so buf_step settled in 1.34 us. A 0.5 uA diode line
   cannot hold the gates of devices whose drains swing by a volt. The buffer now mirrors a
   local 4 uA diode fed from VBP, VBN stays within 1 uV, and settling is 0.55 us. A 2 uA
   local diode gave 0.79 us at ss_cold.

Buffer phase margin at ff_hot
   A 2.9 kohm nulling resistor gave 63 degrees at ff_hot, where rhigh is at its low end. It is
   5.1 kohm now (70.7 degrees at ff_hot).

Follower and switches
---------------------

Column 0.88 V above OUT
   The first pMOS follower (2/2 um) needed a VSG of 1.49 V. A 16/1 um device brings the
   shift to 0.20 V, and it tracks the nMOS follower within 4 mV over the three corners
   (follow_dc).

Shared bias line kicked by the column source
   follow_dc settled the column in 1.18 us. Switching a 10 uA source mirrored from VBP moved
   the shared VBP line by about 5 mV, which recovers through the 0.5 uA diode in rf_bias with
   a time constant near 400 ns. The source now mirrors a local diode fed from VBN, and the
   column settles in 0.27 us. VBP is left unconnected in rf_follow.

Two channels on the column together
   The break-before-make gap was only 1.7 to 3.4 ns. Both SW2 gates now follow the one latch
   node that falls fast and rises slowly, with a weaker ENB pull-down and 0.3/6 um latch
   PMOS. The gap is 11.4 to 12 ns over the three corners.

Sequencer bench stalls at a clock edge
   seq_spice stopped with a timestep too small while the followers' bias lines were off,
   because their floating nodes at a gmin of 1e-16 had no defined voltage. The followers are
   now biased, and the bench holds its step at 1 ns.

Model's block runs lost their operating point
   After the settle timer and the input switch were added, the model bench's runs with
   currents injected into INN found no operating point at their tight current tolerance
   (abstol 1e-17) on the extracted channel, while the schematic converged. The timer's
   capacitor also had its PLUS plate on T, a node that only femtoamperes charge, where the
   model's 55 mohm series resistor on PLUS leaves femtoamperes of round-off in KCL, as it did on
   INN before; T now takes the MINUS plate, in the schematic and the layout. That alone did not
   bring the operating point back. The injection runs now allow 1000 Newton iterations for an
   operating point (itl1), which converges with no gmin or source stepping at tt and ss_cold.
   The OTA swing run at ff_hot met the same fallback at a DC sweep point and allows 500
   iterations there (itl2). Raising both limits in every block run made the model bench run past
   its 10 minutes at ss_cold and ff_hot, so it was not kept.

Model's injection runs lost their operating point at ff_hot
   With those limits the third point of m1b (12.5 fA into INN) still failed dynamic gmin, true
   gmin and source stepping at ff_hot on the extracted core, because Newton could not find the
   settle path's femtoampere nodes (T, F, FB, LA, LB) from its default start at that tolerance.
   A rest run now takes the channel with SETTLE high and sweeps SETTLE down in 60 DC steps, each
   from the last, and every injection run starts each circuit node from the end of that sweep
   through .nodeset. A plain operating point left a latch that remembers a settle pulse halfway
   (both nodes near 0.67 V), and the sweep leaves it set. The strong-inversion and switch
   currents are reached in one DC sweep, each point from the last, because the M2 fault's step
   from 0 to 100 pA failed at ff_hot as separate sweeps. The start moves single M1 points by up
   to 2.5 mV at ff_hot (round-off on the chain's inner nodes, not the settle path), which moves
   the fitted IF0 and n*VT together and the model's corner by at most 0.3 %.

Whole front end
---------------

Floating column during reset
   frontend_tran found no operating point at any gmin. With RST_N low no follower drove the
   column, so the buffer's input was held only by switch leakage. The sequencer now keeps
   channel 1 selected through reset, and its first clock edge keeps channel 1 and starts the
   count, so the first edge after reset still selects channel 1.

Timestep too small at falling clock edges
   frontend_tran stopped at the first falling clock edge after a channel switch, with the
   trouble reported on IR and then on CLK. The clock was a behavioural source that chose
   between a fast and a slow pulse train by time. Two counted pulse trains in series drive it
   now, and the run completes with Gear integration.

Corners, mismatch and the drawn core
------------------------------------

IR copy set the spread of the corner
   The mirror that copies IR into N was 2/2 um. At ss_cold its gm/ID of 15/V turned the pair's
   threshold mismatch into a copy sigma near 7.6 %, which the exponent multiplies by R*IR/VT,
   so one sample of 16 fell to 0.092 Hz. The reference diode and both copies are now 2/40 um
   (gm/ID 4.3/V, 80 um2), a copy sigma near 0.5 %. VBN is no longer the reference diode, and
   its 0.5 uA now comes from a VBP copy.

M1 and M2 of two geometries
   M1 was one 1/40 um device against twenty 1/2 um units of M2, so the loop cancelled the
   threshold of a 2 um gate in a 40 um one. M1 is now twenty 1/2 um units in series, the unit of
   M2, and the corner no longer moves with the MOS corner (0.176 Hz at 0 C with wcs passives for
   both ff and ss MOS, amp_ac). The tt corner moved from 0.288 Hz to 0.365 Hz, and R was
   re-centred.

Chain of M1 units leaked more than IF0
   With the common n-well on S2, the nineteen inner diffusions of the series M1 sat about 50 mV
   below the well and leaked 3.3 fA at tt (27 % of IF0) and 11.8 fA at ff_hot (57 %), and the
   operating point moved by 8.7 mV. The common well is now on VCM, where M1's diffusions have
   no bias. The chain's junction current fell to 0.0003 fA at tt and 0.017 fA at ff_hot. The
   common-bulk law needs only a shared well, not any one potential on it, and M2's source is
   then forward biased by just R*IR.

Operating point lost at 0 C
   amp_ac at tt and 0 C found no operating point once M1 had nineteen inner nodes. The channel
   benches now set those nodes to VCM with .nodeset, as they do INN and OUT.

Corner centred on the sign-off corners only
   The nominal corner ran from 0.176 Hz (wcs passives, 0 C) to 0.645 Hz (bcs passives, 37 C),
   a geometric centre of 0.337 Hz. R went from 97 to 100 kohm, as two 1/34.5 um rhigh
   segments whose mismatch is near 0.6 %, and the crossings now span 0.162 to 0.616 Hz
   around 0.316 Hz.

Cells that could not pass LVS
   rf_amp and rf_bias held zero-volt probe sources, wire-estimate capacitors and a silicide
   strap from I1 to VG, none of which a layout can hold. The loop-gain benches now break the
   loops between two ports that the level above joins (OUT and FB, SA and S2), I1 is the VG
   line itself, and the drawn cells lost their wire estimates to their extraction.

Channel benches probed devices by name
   amp_noise summed noise by device name and bias_op read device currents, which an
   extracted netlist renumbers, so both failed once the cells were drawn. The benches now
   read node voltages and bench ammeters only.

Layout rule failures
   The generators reset the box to the origin, so each device size is drawn once in its own
   cell and placed with getcell. Gate contacts on one end let the guard ring cut the pSD
   margin of the gates (49 pSD.i errors in rf_bias), so both ends carry contacts. Short metal
   pads failed the minimum areas of Metal1, Metal2, Metal3 and Metal4 and were enlarged.
   Metal5 straps beside the MIM plates failed M5.f until they were moved 1 um away. Magic
   writes rhigh without its nSD and EXTBlock layers, which the script adds to the GDS with
   KLayout's Python module. M1 units at a pitch between 3.22 and 4.08 um break TGO.e and
   pSD.b, so rf_amp places them at 4.2 um and rf_bias abuts them at 3.92 um.

Untied substrate in LVS
   The guard rings and mirror sources of rf_amp met on Metal1 but not the VSS label, so LVS
   saw two grounds. XMN2's source bus now runs to the VSS trunk.

Virtual ground on the substrate
   ground_coupling, which drives the chip's VSS against a stiff VCM, gave -26.7 dB (tt,
   extracted) against a limit of -40 dB. INN had 439 fF of wiring to VSS, mostly C1's Metal5
   bottom plates over the substrate, and XMI1's body was the substrate, which added its
   gate-to-bulk capacitance. The input pair now sits in an isolbox with its body on TAIL, and
   an n-well on VCM lies under C1, which gives -47.1 dB. A Metal1 plate would have shielded
   as well, but the plates would see 10 aF/um2 over it instead of 7.1 over the well. With no
   source-to-body bias the pair's slope factor grows, so the input-referred noise rose from
   4.39 to 4.96 uV (tt, extracted) and the low-pass corner fell from 10.0 to 9.3 kHz.

Tail line's noise through the isolbox
   With the pair's body on TAIL, TAIL's noise reaches INN through XMI1's gate-to-body
   capacitance while XMI2's gate sits on the stiff VCM. amp_noise's device split gave the tail
   line (the VBN diode XMR1, XMB8 and the VBP diode XMB3 in rf_bias, and XMT) 4.00 of 24.57 uV2
   at tt, extracted, most of it XMR1's flicker (2.52 uV2), and the line is common to every
   channel. The VBN and VBP diodes and XMB8 are now square stacks of the 2 um unit (100, 25 and
   25 units) and XMT is two long, which keeps every mirror's W/L and divides the flicker current
   by the number of units: 0.274 of 21.00 uV2 (4.58 uV). A first sizing of 16 units gave about
   0.51 uV2 extracted, because the extracted INN-to-TAIL wiring raises the share by about 1.44
   against the schematic and each diode keeps a white floor near 0.04 uV2 that area does not
   remove. The stack puts VBN about 3 mV higher, so the mirrors of one unit's length carry about
   4 % more.

Operating point lost with the stacked bias diodes
   After the stacks went in, hp_sensitivity's second mismatch sample at ss_cold and frontend_tran
   at tt lost their operating point (gmin and source stepping failed), while bias_start still
   started the loop at every corner. Nodesets on VBN (0.7 V) and VBP (VDDA less 0.8 V) in the
   benches bring the operating point back without a change to the circuit. They move the
   nominal corner by about 0.3 %.

Fast settle
-----------

Settle by the gate line left a step
   The first fast-settle path pulled 1 uA out of VG, so that every M1 conducted about 10^4
   times harder. On release M2 returned VG by 0.41 to 0.48 V within microseconds, and M1's gate
   overlap coupled about 3 fC into INN, which left OUT 9 to 20 mV below INN (chan_start,
   schematic, every corner). A slower return cannot help, because M1 conducts exponentially
   less as VG nears its final value. SETTLE now closes a PMOS switch across C3 instead.

Release step of the switch across C3
   With a 0.6/0.4 um switch and a 0.3/0.4 um dummy, the release left +0.98 mV at tt and +1.72 mV
   at ss_cold (chan_start, schematic); a 0.9 um switch left -1.83 mV at tt. A 0.73 um switch
   centres the step between -0.93 and +0.94 mV over the three corners at 0, 37 and 50 C on
   the schematic. The extracted channel added about +3 mV (2.26 to 4.67 mV). The cause was not
   the switch but M1's inner nodes (Release offset from M1's inner nodes).

Timestep too small in the settle benches
   chan_start and overload stopped with a timestep too small in the level shifter's latch
   when VDDD rose with VDDA, on node IR during the analog ramp, and where the first M1 units
   turn on as OUT rises. VDDD and SETTLE now come up ahead of the analog ramp, the benches set
   trtol=1, and a pacing pulse on a 1 Mohm load holds the step under 0.5 us through the ramp
   and the step.

Electrode node drift in overload
   The electrode's 1 Gohm leak left IN free to drift by the default 1 pA current tolerance,
   which showed as about 19 mV at OUT. overload sets abstol=1e-14, and pullback holds IN at VCM.
   The cause is in the kit's capacitor model (Electrode node drift from round-off, below).

Release offset from M1's inner nodes
   The switch across C3 closed only C3. Just before release M1's inner nodes sat about 147 mV
   below INN at tt and refilled from INN over 30 to 60 ms, so OUT - INN grew after release
   (3.32 mV 20 ms after it, 4.57 mV 50 ms after it, chan_start, extracted, tt). The earlier
   attempts resized the switch, which was not the cause. A chain offset below INN refills at
   one unit's saturation current, IF0*20, so from -150 mV the chain alone took 60 ms at tt and
   150 ms at ss_cold and 0 C in a design run of the chain on the schematic. SETTLE now also pulls
   12 nA out of VG, which drops it about 0.25 V and refills the chain within 2 ms at every
   corner, and the switches are held after SETTLE falls while VG returns and the chain settles
   at VG's final value. At the opening the chain holds under 0.001 fC against INN (chan_start,
   extracted, tt, ss_cold and ff_hot).

Hold timer lifted while VG returned
   The hold is timed by ten M1 units charging a node T from VCM. While VG returned, the units
   conducted hundreds of times harder, and on the schematic T jumped to 1.2 V (tt) and 2.4 V
   (ff_hot) within 1 ms, so the switches opened after 0.04 to 1.2 ms and left 1.1 to 5.2 mV. A
   54 fF capacitor on T holds the jump to about 0.3 V.

Cut-off comparator stopped the transient
   A first release sensed the switch's cut-off with a copy of the switch against a 12 nA sink
   and then took SETN to VDDA. At tt and ff_hot the transient stopped with a timestep too small
   while the sense node crossed, at any step limit from 200 us down to 10 us, and a 0.4 um pull-up
   on VDDA leaked 25 pA into SETN at ff_hot and 50 C, which moved it ahead of the timer. SETN now
   follows T through a PMOS source follower, so it rises at T's own slow rate through cut-off
   and needs no comparator. A 50 us step limit remains in the settle benches, because 200 us
   steps stopped at the comparator.

Dummy on INN extracted with all of INN
   Magic extracted XSWD, whose drain and source were both INN, with as = 34.4 um2 and
   ps = 340 um, the metal1 of all of INN, where 0.1 um2 is drawn. The dummy is removed. Because
   SETN now rises slowly through the switch's cut-off, the switch's channel charge returns
   through it while it still conducts, and only the overlap charge of the rest of SETN's swing
   reaches INN. That charge is set by the switch's width, so XSW is 0.3/0.4 um. In a design run
   on the schematic at tt a 0.73 um switch left -0.66 mV with a 2 ms ramp and -7.4 mV with a
   2 ns edge, and a 0.3 um switch -0.28 mV. At 0.15 um the kit's generator puts the gate pad
   0.14 um from the diffusion strips, under M1.b. The junction on INN is now 0.102 um2 (XSW)
   and 0.34 um2 (the last M1 unit), as drawn.

Electrode charge set by IN's parasitics
   C1 reaches the tissue through the electrode's 1.5 nF, which discharges only through 1 Gohm.
   By charge conservation at IN, IN's offset after power-up is set by where INN ends and by
   IN's capacitance to nets that do not end at VCM. The extracted IN has 37 fF to VSS, which
   alone leaves about -58 uV at VCM = 2.4 V, and the 1.54 s discharge of that moves OUT by about
   1 mV over 200 ms. A pad adds far more. XSWI, a 0.3/0.4 um PMOS in M1's well from IN to VCM,
   is closed from power-up until SETTLE first falls and sets the electrode's charge exactly.
   Both of its terminals sit at VCM, so it leaks nothing, and its charge lands on 1.5 nF. IN is
   within 0.7 uV of VCM when the switch across C3 opens (chan_start, extracted, ff_hot, 50 C).
   Closed with every SETTLE pulse, it would charge the double layer to a tissue offset that
   persists after an overload, which the 1 Gohm then returns to IN over seconds, so rf_bias
   drives its gate SETP from a flag that power-up sets and the first fall of SETTLE clears.

First settle lost with VDDD after VDDA
   With VDDD at 0 V neither pull-down of the LA/LB latch acted, the weak latch came up with LA
   at VDDA, XMFR cleared the power-up flag F during the analog ramp, and XSWI never closed: IN
   was 43 uV off VCM when the switches opened (chan_start, tt), which the electrode returns over
   seconds at up to 57 times at OUT. LA and LB are no longer a latch. Each is pulled up from
   VDDA alone (XMP5 always on, XMP6 a 12 nA copy of VBP) and pulled down from the logic, so the
   circuit is in the settle state whenever VDDD is absent. F is reset through a stack of SETTLEB
   and ARM, a node that SETTLE high charges and that holds for about 2 us after it falls, so
   only the first fall of SETTLE with VDDD present clears it, and a controller that holds SETTLE
   low through its own reset leaves F set.

SETN only 0.94 V below VCM during settle
   The PMOS follower XMPF that drives SETN from T has its body on VDDA, and its body effect left
   SETN 0.94 V below VCM with T at VSS (tt), against the 1 V that closes the switches firmly.
   XMN9 (1/0.45 um, gate LB) now holds SETN at VSS while LB is high.

Power-up flag lost with VDDD first and SETTLE low
   Early in the analog ramp LA lagged VDDA by about 80 mV, so ARM sat about 90 mV up and the
   reset device leaked against F's weak latch. XMP5 is always on, the reset device is 1/0.45 um,
   and XMF4 is twice XMF3 with a capacitor XCFB holding FB toward VSS as XCF holds F toward VDDA,
   so the flag's preset has a margin in both devices and capacitors.

Power-up flag flipped within one time step
   At VDDD's and SETTLE's edges F jumped to the other state, or stopped at its metastable point,
   within one 10 to 50 us step of the transient, while steps of 0.05 to 1 us kept it set. The
   benches pace the step with 0.5 us edges around each logic edge and set trtol=1 and
   chgtol=1e-17 after every reset, because options set before a reset in .control are silently
   dropped. In the circuit, SETTLEB's device sits on top of the reset stack, so ARM's rise
   cannot share F's charge through the stack's middle node.

Switches open late at ss_cold
   With VDDA at 3.0 V only 0.6 V above VCM, SETN passes VCM plus 0.5 V 196 ms after SETTLE falls
   at ss_cold (extracted). powerup_settle allows 250 ms, and the datasheet states that time.

SETN coupled to INN on its way to the input switch
   SETN's first route to XSWI ran in the gap between the C3 array and the C1 array, under the
   C1 array's INN bar, and up the left edge. It had 0.72 fF to INN, and SETN's rise past cut-off
   put 3.0 mV (tt) and 3.1 mV (ff_hot) on the release (chan_start, extracted). A metal4 strip of
   VCM over it in the gap left 0.65 fF. SETN now runs under the C3 array's top row, whose dummy
   plates are on VDDA, and up the left edge under a metal4 strip of VCM with a metal2 line of VCM
   between it and the C1 array. SETN has 0.013 fF to INN (0.010 fF without the route).

Hold stretched by the timer's wiring
   On the first extracted rf_bias, T carried about 100 fF of wiring (its line beside S2 through
   the M2 row, its track through the logic row and the capacitor's TopMetal1 bar across the
   spines), and the hold was 224 ms at ss_cold and 0 C against 86 ms on the schematic. The
   capacitor now sits beside the spines, T's line in the M2 row is 0.72 um from S2, and the
   logic row is placed next to the spines, so the hold is 141 ms at ss_cold and 0 C.

Electrode node drift from round-off
   With the electrode in chan_start, IN drifted by up to 63 uV over 200 ms (12 mV at OUT,
   ss_cold) and by 164 uV in a deck of only the electrode and C1's thirty plates, against none
   with ideal capacitors. Each cap_cmim has a 55 mohm series resistor at its PLUS terminal, and
   at 2.4 V double precision resolves that resistor's current only to about 1e-14 A, so KCL at
   the tera-ohm node IN carries a sub-picoampere error. The same floor stalled chan_start for
   30 minutes with abstol=1e-14 before it reached the release. The settle benches now take
   every voltage against VCM, so IN sits near 0 V, where the round-off vanishes, and
   abstol=1e-14 runs in 4 to 6 minutes.

Operating point lost with real chains at ss_cold
   With the four channels' twenty-unit chains on VG in place of one 1/40 um device each,
   bias_start found no operating point at ss_cold and 0 C, with or without a nodeset on every
   inner node. Taken against VCM, as the settle benches are, it converges, and the start-up
   takes 2.86 ms there.

SETP beside VBNC
   SETP ran beside VBNC in rf_bias with 11.6 fF, so VBNC dipped from 1.281 to 1.087 V and VG
   stepped by 6.3 mV at release. The settle logic now has a row of its own next to the spines
   and a group of spines at the end away from the bias lines, with VDDD and VSS between. SETP
   has 0.04 fF and SETN 0.06 fF to VBNC. LB, which switches only with SETTLE while the switches
   are held, has 4.2 fF to VG.

Whole front end
---------------

Timestep too small at clock edges with the sequencer as transistors
   frontend_tran stopped with a timestep too small at a clock edge at sf, 3.0 V, 0 C (216 us),
   and with every block from its schematic at ss_cold (206.6 us) and ff_hot (297.2 us).
   seq_spice stopped at ff with bcs passives, 3.0 V and 50 C. The node that ngspice names (IR,
   IN1 or CLK) is only the first free node of the deck. With ``set ngdebug`` every retry
   reports NaN node voltages, and a copy of PSP 103 that prints its terminal voltages shows
   where they come from. The first step across the edge is 0.7 to 0.8 ns, after steps of 0.2
   and 0.4 ns from the edge's start, and it meets the clock inverters of all eight flops in
   their high-gain region. The second Newton iterate puts CLKNEG near -1 V in every flop.
   PSP has no voltage limiting, so the error grows through the latches and level shifters to
   about 1e7 V, where the junction model returns NaN. ngspice starts every shorter retry from
   that last iterate, so each retry fails and the step falls to its minimum.

   Each clock edge is now a 2 ns ramp and a 0.5 ns ramp in series, both centred on the
   half-supply instant, so the edge is steeper in the middle as from a real driver. Its four
   corners are breakpoints, and ngspice restarts at a tenth of the next interval after each,
   so the flops switch in steps near 0.1 ns. frontend_tran completes at every sign-off corner,
   extracted and from the schematic, and at sf_cold, and seq_spice completes at ff with bcs
   passives. A 50 ohm clock source, rshunt=1e12, the KLU solver, reltol=1e-3 and maxord=1 did
   not help. The 10 ns step limit stays.

Corner off the formula at fast MOS and 50 C
   bias_op on the extracted core put the corner 20 % under its formula at ff with wcs
   passives and 50 C, and amp_ac's tenfold gmin step moved it by 3.3 to 3.8 % at ff with wcs
   passives (Crossings). Magic extracted XSWD, whose drain and source were both INN, with the
   metal1 area of all of INN (34.4 um2 against 0.1 um2 drawn) as its source junction. XSWD is
   removed (Dummy on INN extracted with all of INN).

Model
-----

Loop gain below the held-node estimate
   The OTA's output conductance from a deck that holds INN and sweeps OUT predicts a loop gain
   about four times higher than the Tian probe measures (170, 44.6 dB, at tt). The model takes
   its transconductance and output conductance from the probe's loop gain and unity-gain
   frequency, so its midband gain follows the closed loop (0.06 dB under the transistors at
   every corner). The cause of the difference is not found.

Upward overload recovery slower than on transistors
   After a +10 mV electrode step the model climbs back at 0.049 V/s and recovers in 37.4 s at
   tt, against 0.077 V/s and about 24.5 s (extrapolated) on the extracted transistors. The
   slope needs about 15 fA through C3 against the fitted IF0 of 11 fA. The model has no
   junction or switch leakage, which may account for the rest with 1.9 V across the chain.
   M1 stays in weak inversion here, because OUT lies below the n-well, so the strong-inversion
   law below does not change this case. The difference is recorded in Model records and not
   mended.

Undershoot after a downward overload
   On the extracted transistors (overload bench, build/signoff/records_overload, tt) a -10 mV
   electrode step drives OUT 0.62 V above rest within 10 us. M1 then carries about 100 nA and
   the loop rings through it, so OUT falls to 0.32 V below rest by 0.1 ms, where M1 turns off.
   OUT climbs back from there in about 3 s. A DC sweep of currents drawn out of INN on the
   extracted channel at tt (run m1c in build/signoff/m1si_tt/spec/model/tt) shows that M1
   follows its exponential law up to about 1 nA (0.31 V across) and then leaves it. It needs
   0.41 V at 10 nA and 0.64 V at 100 nA, where the exponential law gives 0.36 V and 0.42 V.

   The model now takes M1's law in the EKV form ln^2(1 + exp(x/2)), scaled so that it equals
   the weak-inversion law below a pinch-off level v_p above VCM and has the same slope at VCM.
   The model bench fits v_p from an added block run (m1c, currents from 10 pA to 100 nA out of
   INN), which gives 324, 313 and 321 mV at tt, ss_cold and ff_hot. Each tick of the model is
   split into substeps while OUT or MID would move more than 10 mV, so the ringing is resolved.
   Midband gain and high-pass corner move by less than 0.01 %.

   ======= =============== ================ =============
   Corner  Transistors (V) Model before (V) Model now (V)
   ======= =============== ================ =============
   tt      -0.315          +0.311           -0.156
   ss_cold +0.089          +0.300           +0.054
   ff_hot  -0.285          +0.305           -0.139
   ======= =============== ================ =============

   The table gives OUT - rest 0.1 ms after the step. The model figures come from the model
   records of build/signoff/records_model_{corner} (before) and build/signoff/m1si_{corner}
   (now), the transistor figures from the extracted core in build/signoff/records_overload.
   The model now undershoots at tt and ff_hot and returns from above at ss_cold, as the
   transistors do, but by about half as much. The remainder is probably the inversion charge
   of the chain, which the model does not carry and no block run measures yet. The model's
   records are sampled every 1 ms, so they do not show the 10 us peak.

Sequencer flow
--------------

Power grid on a small core
   Cores smaller than about 54 um a side stopped the stock flow with PDN-0185, so the routed
   sequencer sits on a 90.72 by 96.39 um die at 17 % utilisation.

Chip-level rules in the block check
   The kit's KLayout deck flags 15 density and coverage markers on the routed sequencer. These
   rules are measured over a whole chip or an 800 um window and are met by the chip's fill,
   which a 90 um block does not carry. seq_flow prints them as layout_density_markers and leaves
   them out of violations. Any marker of another rule counts, and a marker of a rule that the
   script does not know fails the run.

Benches and documents
---------------------

Main job rewrote a committed picture
   ``make frontend`` plotted AOUT into doc/aout_frame.png, so every run of the main job left a
   clone changed. It now plots into build/frontend/aout_frame.png, and the committed picture is
   remade by ``make doc-frame`` only. Every other committed picture has its own target.

A negative value in compose is read as a subtraction
   The first linearity run made twelve steps instead of nineteen, the last of 4.25 mV, because
   ngspice read "7.5m -0.1m -0.2m" in compose as one difference. Each negative value now stands
   in parentheses.

Small-step reference lost in drift
   With a 0.1 mV step as the reference, the 2 mV step of linearity read 0.3 % high. OUT drifts
   by 0.055 mV in 1 ms with no step at all (tt, extracted core), which is 0.3 % of a 19 mV
   swing. A run without a step is now taken off every run, and the reference step is 0.5 mV.

Corner sensitivity lost in the operating point's scatter
   With each current moved by 5 %, bias_compliance gave an I1 sensitivity of 0.46 at ss_cold,
   while a 3 pA leak (11 % of I1) moved the corner by 9.4 %. Re-solving the operating point at
   unchanged conditions moves the corner by up to 1.3 % (tt), a quarter of what a 5 % step
   gives. The currents are now moved 20 % either way.

A starved bias loop has no operating point
   The first compliance sweeps ran a fixed range. At tt and ss_cold the I1 sweep went on after
   the corner had left its row, and once the sink's return came within about 0.1 V of VG the
   operating point failed and the run failed with it. Each sweep now stops once the corner has
   left both its 5 % band and its row.

Femtoampere sweep past its stop value
   The drift bench swept a current source into INN from zero to 0.8 IF0, and ngspice went on
   past the stop value until the operating point failed near IF0. The sweep is now of a voltage
   source in volts that drives a transconductance of 1 fA/V, which stops where it should.

Conductance of M1 lost in the tolerances
   The drift bench first took M1's conductance as the slope of OUT - INN between sweep points,
   which scattered by 20 % at the default current tolerance. Tightening abstol to 1e-17 made the
   operating point fail when INN and OUT were held. The bench now fits M1's law to the whole
   sweep (rombo/drift.py), whose rms error is under 0.1 fA, and scales the corner at rest by
   the fitted conductance.

Release run of the merged circuit
---------------------------------

The power-up flag's repair and the tail-line stacks were each checked on their own circuit, then
merged, and the first whole run of the merged circuit (``signoff run --release``) met these. Each
stands in signoff/pending until it is mended.

First settle lost on a fast ramp at ss_cold
   powerup_settle fails 3 of 24 cases at ss_cold, the three with a 10 us analog ramp and SETTLE
   high from VDDD's rise: the switches open during the first settle. LB's pull-up XMP6 is a
   12 nA copy of VBP, and the stacked VBP diode, with 25 units of gate on VBP, comes up later
   on a 10 us ramp than the single unit did. Not yet mended; a pull-up that does not wait for
   VBP is the likely fix, and powerup_settle at ss_cold is the run that shows it.

overload_settle past its time limit
   overload_settle did not finish within 20 minutes at any corner, and chan_start takes about
   9 minutes a run at tt against about 4 before. Neither repair alone was run through
   overload_settle. The cause is not yet probed.

Model's OTA block run at ff_hot
   The model bench's OTA run fails dynamic and true gmin stepping at ff_hot on the merged
   circuit, and source stepping, which completes, is refused by the fit. The run met at every
   corner on each repair alone. Not yet probed.

One mismatch sample off its operating point
   hp_corner_mismatch gives 2657 Hz in one of 96 samples (ff_hot, 50 C, sample 6), the mark of
   an operating point that Newton lost, and the rest lie in 0.134 to 0.64 Hz. The same draw met
   96 of 96 with the tail-line stacks alone. Not yet probed.
