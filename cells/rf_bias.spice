.subckt rf_bias VDDA VDDD VSS IR VCM SETTLE VG S2 SA VBN VBP VBNC VBPC SETN SETP

* ir input, stacked diodes
* The IR copy into N enters the corner's exponent twice over, so its mirror is long and narrow:
* gm/ID near 4.3 and 80 um2 a device give a copy sigma near 0.5 %, against 7 % for 2/2 um.
XMR2 IR IR Q VSS sg13_hv_nmos w=2u l=2u $ cascode gate line, matches the copy cascodes
XMQ1 Q Q VSS VSS sg13_hv_nmos w=2u l=40u $ precision diode, 0.5 uA

* ir copy into N
XMK1 NY Q VSS VSS sg13_hv_nmos w=2u l=40u $ equal to XMQ1, so the copy is 0.5 uA
XMK2 N IR NY VSS sg13_hv_nmos w=2u l=2u $ holds XMK1 at the VDS of XMQ1

* vbp line
* The VBP and VBN diodes and XMB8 set the tail current of every channel, and with the pair's body
* on TAIL their flicker reaches INN through XMI1's gate-to-body capacitance. Each is therefore an
* array of units, as many in series as in parallel, which keeps the unit's W/L and its 2 um
* segments for the mirrors and divides the flicker current by the number of units. The stack
* puts VBN about 3 mV above a single unit's, so mirrors of one unit's length carry about 4 % more.
XMB1 BY Q VSS VSS sg13_hv_nmos w=2u l=40u $ copy of XMQ1, 0.5 uA
XMB2 VBP IR BY VSS sg13_hv_nmos w=2u l=2u $ cascode keeps the copy exact
XMB3A B3S1 VBP VDDA VDDA sg13_hv_pmos w=20u l=2u ng=5 $ VBP diode, 0.5 uA, 25 units, five wide
XMB3B B3S2 VBP B3S1 VDDA sg13_hv_pmos w=20u l=2u ng=5 $ and five long
XMB3C B3S3 VBP B3S2 VDDA sg13_hv_pmos w=20u l=2u ng=5
XMB3D B3S4 VBP B3S3 VDDA sg13_hv_pmos w=20u l=2u ng=5
XMB3E VBP VBP B3S4 VDDA sg13_hv_pmos w=20u l=2u ng=5

* vbn line
XMB8A B8S1 VBP VDDA VDDA sg13_hv_pmos w=20u l=2u ng=5 $ matches XMB3, 0.5 uA
XMB8B B8S2 VBP B8S1 VDDA sg13_hv_pmos w=20u l=2u ng=5
XMB8C B8S3 VBP B8S2 VDDA sg13_hv_pmos w=20u l=2u ng=5
XMB8D B8S4 VBP B8S3 VDDA sg13_hv_pmos w=20u l=2u ng=5
XMB8E VBN VBP B8S4 VDDA sg13_hv_pmos w=20u l=2u ng=5
XMR1A R1S1 VBN VSS VSS sg13_hv_nmos w=20u l=2u ng=5 $ VBN diode, 0.5 uA, 100 units, ten wide
XMR1B R1S2 VBN R1S1 VSS sg13_hv_nmos w=20u l=2u ng=5 $ and ten long
XMR1C R1S3 VBN R1S2 VSS sg13_hv_nmos w=20u l=2u ng=5
XMR1D R1S4 VBN R1S3 VSS sg13_hv_nmos w=20u l=2u ng=5
XMR1E R1S5 VBN R1S4 VSS sg13_hv_nmos w=20u l=2u ng=5
XMR1F R1S6 VBN R1S5 VSS sg13_hv_nmos w=20u l=2u ng=5
XMR1G R1S7 VBN R1S6 VSS sg13_hv_nmos w=20u l=2u ng=5
XMR1H R1S8 VBN R1S7 VSS sg13_hv_nmos w=20u l=2u ng=5
XMR1I R1S9 VBN R1S8 VSS sg13_hv_nmos w=20u l=2u ng=5
XMR1J VBN VBN R1S9 VSS sg13_hv_nmos w=20u l=2u ng=5

* cascode gate lines
XMB4 VBNC VBP VDDA VDDA sg13_hv_pmos w=4u l=2u $ VBP unit, 0.5 uA
XMB5 VBNC VBNC VSS VSS sg13_hv_nmos w=1u l=40u $ long diode puts VBNC a saturation voltage above the mirror VGS
XMB6 VBPC VBN VSS VSS sg13_hv_nmos w=2u l=2u $ VBN unit, 0.5 uA
XMB7 VBPC VBPC VDDA VDDA sg13_hv_pmos w=4u l=24u $ long diode leaves the folding stacks 0.3 V

* amplifier A, first stage
XMA1 AD1 N ATAIL VSS sg13_hv_nmos w=4u l=20u $ 80 um2 for offset, low gm keeps the loop slow
XMA2 AD2 VCM ATAIL VSS sg13_hv_nmos w=4u l=20u $ matches XMA1
XMA3 ATAIL VBN VSS VSS sg13_hv_nmos w=4u l=2u $ two VBN units, 1 uA
XMA4 AD1 AD1 VDDA VDDA sg13_hv_pmos w=8u l=8u $ long load, low gm for offset
XMA5 AD2 AD1 VDDA VDDA sg13_hv_pmos w=8u l=8u $ matches XMA4

* amplifier A, output stage
XMA6 SA AD2 VDDA VDDA sg13_hv_pmos w=24u l=8u ng=2 $ three loads wide for 1.5 uA at the load density
XMA7 SA VBN VSS VSS sg13_hv_nmos w=4u l=2u $ two VBN units, 1 uA
XCC1 SA CZ cap_cmim w=25.8u l=25.8u $ two 1 pF plates, 2 pF Miller capacitor
XCC2 SA CZ cap_cmim w=25.8u l=25.8u
XRZ CZ AD2 VSS rhigh w=0.5u l=25u $ about 1/gm of XMA6, cancels the right half-plane zero

* A drives its own port SA, which the level above joins to S2. The loop-gain testbench breaks
* the loop there.

* gate-bias core
* R is 100 kohm, which centres the nominal corner between 0.1 and 1 Hz over the crossings of
* MOS and passive corners. Two 1 um wide segments keep its mismatch near 0.6 %.
XRA S2 NR VSS rhigh w=1u l=34.5u $ half of R
XRB NR N VSS rhigh w=1u l=34.5u $ half of R
* M2 is twenty M1 units in parallel, in M1's n-well bias on VCM. With a common bulk the
* slope factor drops out, and M2's source junction is forward biased by only R*IR.
XM2A VG VG S2 VCM sg13_hv_pmos w=1u l=2u $ M1 unit, one of 20
XM2B VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2C VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2D VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2E VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2F VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2G VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2H VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2I VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2J VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2K VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2L VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2M VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2N VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2O VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2P VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2Q VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2R VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2S VG VG S2 VCM sg13_hv_pmos w=1u l=2u
XM2T VG VG S2 VCM sg13_hv_pmos w=1u l=2u

* fast settle
* While SETTLE is high a 12 nA sink pulls VG down by about 0.25 V, so every M1 unit conducts
* several hundred times harder and the chains refill within milliseconds, and T is held at VSS.
* SETN follows T one PMOS source-gate voltage higher, so the switches in every channel are on.
* When SETTLE falls the sink lets go first. Ten M1 units then charge T from VCM, so the switches
* stay closed for a time that scales with the chains' own time constant while VG returns and the
* chains settle at its final value, and SETN rises at T's own slow rate through the switches'
* cut-off. The channel charge of the switches therefore returns through them while they still
* conduct. SETN ends near VCM plus the follower's source-gate voltage, or at VDDA.
* LA and LB are pulled up from VDDA alone and pulled down from the logic supply, so while VDDD
* is absent LB is high (the settle state) and LA is high (no SETTLE seen). Neither is a latch,
* so no power-up race decides them.
XINV SETTLEB SETTLE VDDD VSS sg13g2_inv_1 $ smallest kit inverter, drives two gates
XMN5 LA SETTLE VSS VSS sg13_hv_nmos w=2u l=0.45u $ pulls down against XMP5 at 1.08 V
XMN6 LB SETTLEB VSS VSS sg13_hv_nmos w=2u l=0.45u $ pulls down against the 12 nA of XMP6
XMP5 LA VSS VDDA VDDA sg13_hv_pmos w=0.3u l=6u $ always on, so LA follows VDDA from the start of its ramp
XMP6 LB VBP VDDA VDDA sg13_hv_pmos w=0.3u l=6u $ 1/40 of a VBP unit, about 12 nA

* gate line pulled down while SETTLE is high
XMS1 SD VBN VSS VSS sg13_hv_nmos w=1u l=40u $ 1/40 of a VBN unit, about 12 nA
XMS2 VG LB SD VSS sg13_hv_nmos w=1u l=40u $ long switch, off-state leakage far below I1

* hold timer, ten M1 units into T
XMT1 T VG VCM VCM sg13_hv_pmos w=1u l=2u $ M1 unit, one of 10
XMT2 T VG VCM VCM sg13_hv_pmos w=1u l=2u
XMT3 T VG VCM VCM sg13_hv_pmos w=1u l=2u
XMT4 T VG VCM VCM sg13_hv_pmos w=1u l=2u
XMT5 T VG VCM VCM sg13_hv_pmos w=1u l=2u
XMT6 T VG VCM VCM sg13_hv_pmos w=1u l=2u
XMT7 T VG VCM VCM sg13_hv_pmos w=1u l=2u
XMT8 T VG VCM VCM sg13_hv_pmos w=1u l=2u
XMT9 T VG VCM VCM sg13_hv_pmos w=1u l=2u
XMT10 T VG VCM VCM sg13_hv_pmos w=1u l=2u
* T takes XCT's MINUS plate, as INN takes its capacitors', because the model's 55 mohm series
* resistor on PLUS leaves femtoamperes of round-off in KCL at a node that only femtoamperes charge.
XCT VSS T cap_cmim w=6u l=6u $ 54 fF, so the units' surge while VG returns lifts T by a fraction of its swing
XMN7 T LB VSS VSS sg13_hv_nmos w=2u l=2u $ long, so its off-state leakage stays far below the units' current

* setn, a follower of T
XMPF VSS T SETN VDDA sg13_hv_pmos w=0.3u l=6u $ drives the switch gates of every channel, whose load would slow the timer
XMPC SETN VBP VDDA VDDA sg13_hv_pmos w=0.3u l=6u $ 1/40 of a VBP unit, about 12 nA
XMN9 SETN LB VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds SETN at VSS while LB is high, below the follower's reach

* setp, low from power-up until SETTLE first falls
* F comes up high with VDDA through XCF, XCFB and the skew of its latch. It is reset only while
* ARM and SETTLEB are both high, which happens once SETTLE has been high with VDDD present and has
* fallen again. A controller that holds SETTLE low through its own reset leaves ARM low, so the
* flag waits for the first pulse. XSWI in each channel then sets the electrode's charge at
* power-up only. After an overload with the tissue still offset it would charge the
* electrode's 1.5 nF to the whole offset, which its 1 Gohm returns to IN over seconds.
XCF F VDDA cap_cmim w=3u l=3u $ about 14 fF, several times the latch's own node capacitance
XCFB VSS FB cap_cmim w=3u l=3u $ holds FB toward VSS as XCF lifts F, FB on the bottom plate
XMF1 F FB VDDA VDDA sg13_hv_pmos w=0.3u l=6u $ weak latch, the reset stack wins
XMF2 FB F VDDA VDDA sg13_hv_pmos w=0.3u l=6u
XMF3 F FB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMF4 FB F VSS VSS sg13_hv_nmos w=2u l=0.45u $ twice XMF3, so FB stays low while VDDA ramps
XMN8 SETP F VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP8 SETP F VDDA VDDA sg13_hv_pmos w=2u l=0.4u

* arm, high while SETTLE is high and for about two microseconds after it falls
* XMH2's 25 nA discharges XCA slowly, so ARM and SETTLEB overlap long enough for the flag to
* flip when SETTLE falls. While VDDA ramps, LA follows it and XMH1 stays off.
XMH1 ARM LA VDDA VDDA sg13_hv_pmos w=0.3u l=6u
XMH2 ARM VBN VSS VSS sg13_hv_nmos w=0.3u l=6u $ about 25 nA
XCA ARM VSS cap_cmim w=3u l=3u $ about 14 fF, sets the overlap and holds ARM against coupling from FR
XMFS F SETTLEB FR VSS sg13_hv_nmos w=2u l=0.45u $ reset stack, SETTLEB on top so that ARM's rise does not reach F
XMFR FR ARM VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends
