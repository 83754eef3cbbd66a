Design failures
===============

Each failure met while the channel was built, with its cause and its fix. The
runs named are single-bench runs of ``signoff sim signoff/minstim.toml`` at the
corner given, unless a block's own scratch deck is named.

Output stage and bias
---------------------

Reference mirrors 3.3% high
   The first full-scale run at tt_3v3_27c, with the transistor bias block in
   the bench, gave 640.6 uA sinking and 630.2 uA sourcing. The plain mirrors
   had their diodes near 1.5 V and their outputs near 3.2 V, and
   channel-length modulation put the difference into the reference. Both
   reference mirrors became self-biased wide-swing cascodes.

Bias pin switch without overdrive
   At ss_2v5_0c the nfet that releases the IBIAS pin in power-down sat at
   1.4 V on its source, and body effect left it almost off. The bench source
   lost compliance and full scale fell by a third. The switch is now a
   transmission gate of w = 20 um.

Body current of the sinking reference cascode
   At ss_2v5_0c the pfet cascode of IREF_SNK drew 0.9 uA from its body into
   its drain, 4.5% of the reference. The cascode bodies are tied to their
   sources, and so is the body of the source array's cascode, whose body
   current would reach the electrode.

Substrate current of the sourcing reference cascode
   At ff_4v6_70c the nfet cascode of IREF_SRC stood at 4.4 V and lost 0.4 uA to
   the substrate (2%), with an onset near 3 V. A second nfet cascode with its
   gate at VDD now splits the drop, so neither device exceeds about 3 V.

Gate length out of range
   Loads drawn at l = 30 um found no model: the g5v0d10v5 devices are binned
   up to 20 um.

Servo loops short of phase margin
   The first stability run gave 42 and 32 deg on the sink servo and 23 and
   11 deg on the source servo, at codes 31 and 1. The large low-current
   loads sized for offset put the first-stage mirror pole near 2 to 3 MHz.
   The servo tail and second-stage currents were doubled, the source loads
   reduced to 960 um2 and the Miller capacitors doubled to 7.2 pF.

Channel and pulses
------------------

Ports shorted by case
   In the first channel run the anodic phase delivered nothing. SPICE node
   names are not case sensitive, so the 1.8 V ports of ``minstim`` (SRC0, PD)
   were the same nodes as the level-shifted nets inside it (src0, pd). The
   internal nets now carry an ``_hv`` suffix.

Cascode fully on at the start of a sink pulse
   With the sink idle, the electrode sits near ground, the servo cannot hold
   OUTD at REPD, and it drove the cascode gate to the rail. When RET stepped to
   VDD at the next pulse, about 1.5 mA flowed for 3 us (2.4 nC extra). Each
   array now decodes its own idle state from its code lines, and the servo
   amplifier clamps the cascode gate to its off rail while idle.

Gate-line charge sharing
   A 10 us pulse of code 20 carried 4.9 nC instead of 4.0 nC. Switching about
   5 pF of discharged bit gates onto a gate line of about 2 pF dropped VG from
   1.41 V to 0.47 V, and the slew-limited reference amplifier then overshot to
   2.2 V. A 20 pF reservoir cured the charge but made wake-up slow (8.4 and
   9.9 us at tt_3v3_27c). The final cut has a 30 uA output stage in both
   reference amplifiers and a 3.7 pF reservoir. A 10 us pulse then carries
   4.25 nC at tt_3v3_27c. The remaining 6% is servo recovery from the idle
   clamp at the start of each pulse, 0.2% of a 200 us phase. Both causes were
   removed later, in the pulse-edge work below.

Floating common drain of an idle driver
   With every bit off, OUTD had no dc path. The linearity sweep found a
   different operating point at code 0 on each run (up to 1.8 uA), and at
   wake-up the source servo started from whatever state OUTD had drifted to,
   which gave 5.1 us at tt_3v3_27c and 7.7 us at ss_2v5_0c. Each array now
   holds OUTD at its own rail through a small switch while it is idle. Code 0
   then reads below 1 nA, and wake-up is 4.24 us at worst in the full sign-off run.

Bench stimulus in power-down
   The first iq run gave 1.9 uA in power-down at tt_3v3_27c because the
   bench kept toggling the readout and strobe lines. The controller holds them
   low in power-down, and so does the bench now.

Capacitor voltage at the operating point
   The first whole-channel runs started with 53 mV and then -49 mV on the
   electrode capacitor, set by leakage at the operating point while the bridges
   read zero and RET floated. The benches now start both plates at 0 V.

Pulse edges
-----------

The figures in this section come from scratch copies of the ``pulse`` deck at
tt_3v3_27c with the inner nodes saved, unless a corner is named.

Gate line collapse at every pulse start
   With every bit gate at its off rail while idle, switching about 6 pF of
   gates onto the 3.7 pF gate line dropped it from 1.42 V to 0.2 V at code 31.
   The bit switches also overlapped for about 15 ns, because the shifters fall
   slower than they rise, and shorted the gate line to ground. Every bit gate
   now rests on VG while its array is idle, and each bit has break-before-make
   pass and ground switches. The gate line then moved by less than 30 mV at a
   pulse start.

Selected gate glitched by the slow complement
   The first sequencing logic took its select term from the complement lines.
   Their slow fall let a selected gate drop for a few nanoseconds at code 31,
   which pushed the source gate line from 1.59 V to 2.4 V. Select and deselect
   now come from the rising bit line alone, and the complement lines left the
   arrays.

Servo windup from the idle clamp
   The servo held its cascode gate at the rail while idle, so its first stage
   saturated and n2 ran to ground. At release the cascode gate overshot by
   0.8 V, the common drain rose to 0.56 V, and code 1 peaked at 100 uA. A
   follower hold from ground was tried next, but with the output at the rail
   the second stage sat in triode and the release took 1.2 us. The hold
   mode now diode-connects the second stage onto a wide hold diode, which
   keeps n2 at its operating level and the cascode gate near the code-1 level.

Split node charge at release
   With the upper cascode off while idle, the split node parked at a rail and
   dumped about 4 pC into the electrode when the upper cascode turned on, a
   spike of 0.3 to 1.2 mA for a few nanoseconds. The upper cascode gate now
   ramps at about 20 V/us both ways, from a 10 uA mirror into 0.4 pF.

RET step through the pin capacitance
   RET switched in a few nanoseconds, and the electrode pin capacitance of
   about 1.3 pF then charged through the 2 kOhm tissue resistance: 1.35 mA
   for about 3 ns at every sink pulse start, whatever the code. The return
   pfet now turns on through a 10 uA mirror into a 0.5 pF Miller capacitor.
   A first version with resistor-limited turn-on and no turn-off limit kicked
   RET by -0.4 V and +0.4 V at the changeovers, and the turn-off kick gave a
   spike of 150 uA at the end of a code-1 sink pulse. Both switches now also
   turn off through 270 kOhm.

Loop released before RET had risen
   With RET ramping, a servo released at the code edge found no headroom on
   the electrode, drove its cascode gate on to 1.5 V and overshot once RET
   arrived. The loop is now released 0.25 us after the code on the sink side,
   timed by 2.5 uA into a small capacitor, and the source side got 0.15 us at
   first.

Port and inner net shorted by case
   The source servo's hold logic named an inner net ``run`` beside the port
   ``RUN``. SPICE nodes are not case sensitive, so the logic drove the port,
   which settled at 1.03 V, and the source never started. The inner nets are
   now ``start`` and ``loop_on``.

Overshoot at codes 18 and 31
   The servo slews from its hold level with its first stage saturated by the
   100 mV between the held common drain and the replica drain, and the cascode
   gate passes its target by 70 to 110 mV before the loop responds. At code 31
   that is 0.2 to 0.3 mA. Doubling the Miller capacitance to 14.4 pF halved the
   overshoot (215 and 332 uA at code 31), but it slowed wake-up to 5.17 us at
   tt_3v3_27c, over the 5 us limit, so it was reverted. At ss_2v5_0c the same
   overshoot puts 4.5 nC into each source balance pulse instead of 4.0 nC.
   The start from hold was then replaced by the dummy path of the next
   section.

Wake-up at ss on the extracted core
   With the core extracted, the source side woke in 5.03 us at ss_2v5_0c, over
   the 5 us limit (4.80 us on the schematic). The source loop release was cut
   from 0.15 us to about 0.06 us, which the source needs only to let the
   deselected gates settle, and the extracted figure became 4.95 us.

Pulse start through a dummy path
--------------------------------

Each driver now settles at its code's full current into a dummy upper
cascode to the opposite rail before its ELEC enable, and two ramped gates
steer the current between the paths. The figures come from scratch copies of
the ``pulse`` and ``wakeup`` decks with the inner nodes saved, run on the
schematic (``signoff sim`` of the channel's configuration without its layout
keys), at tt_3v3_27c unless a corner is named.

Split node dragged at the hand-over
   With both upper gates driven from one line at equal rates, the gates
   crossed near 0.7 VDD, split fell by 0.7 V and its recharge through the
   electrode cascode overshot the sink by 64 uA at code 31. On the source
   side the dummy gate rose before the electrode cascode conducted, split
   followed it up to 3.21 V, above the common drain, and the lower cascode
   dropped out: 348 uA of excess at code 31. Both gate drivers now turn on
   at 30 uA and off at 2.5 uA, so the path that takes the current is on
   before the other lets go.

Bias kicked by the gate-driver limits
   The first fast drivers took their 30 uA from mirror devices of
   w = 120 um, l = 10 um. At every edge the limit's drain swung by the
   supply and its gate-drain capacitance kicked pbias, which moved the
   servo's output by 57 mV: the sink's code-31 pulse end peaked at 733 uA
   and the source's at 774 uA. The limits are now short devices of a few
   square micrometres (w = 12 um, l = 1 um for 30 uA).

Dummy gate as a source follower
   Even with the slow turn-off, the source dummy's gate dragged split up by
   0.8 V as it rose, because a pfet with its source on split follows its
   gate, and the electrode cascode then discharged split into the electrode
   (134 uA of excess at code 18). The dummy now lets go only once a sense
   inverter sees the electrode cascode's gate near its rail. With this the
   peak excess was 0.25 to 6.4 uA at tt_3v3_27c, 0.53 to 5.3 uA at
   ss_2v5_0c and 0.33 to 9.7 uA at ff_4v6_70c on the schematic (commit
   65a37c2).

Settle detector set at the code edge
   The first settle detector took its tail current only while a code was
   present. At the code edge its output glitched low for a few tens of
   nanoseconds and set the held flag before the loop had moved. Its 1 uA
   tail now stays on while idle.

Settle detector on the wrong side at ss
   A detector that compared its pair current with a separate half-tail
   mirror never tripped in the wake-up at ss_2v5_0c, and the sink never
   reached the electrode, although its common drain sat on the replica
   drain. The trip point of that scheme rests on the ratio of two separately
   mirrored currents, and a 12% error in the ratio moves it past the
   replica drain; the currents were not measured. Both
   detectors now have mirror loads, and a 1:1.5 pair that trips about
   15 mV before the replica drain, about six sigma of their offset, both
   figures worked out from the sizes and the kit's mismatch coefficients
   rather than measured.

Settle detector headroom at 2.5 V
   The source detector's nfet pair, with its gates 0.125 V under VDD, had
   30 mV of drain-source voltage at sf, 2.5 V, 0 C under loads of
   w = 10 um, l = 10 um, the same squeeze as finding 20, and its flag never
   set in an operating point there. Its loads are now w = 40 um,
   l = 2 um in weak inversion: the pair has 0.18 V at sf, 2.5 V, 0 C and
   0.27 V at ss_2v5_0c.

Source servo first stage at sf, 2.5 V, 0 C
   The source servo's input pair had 30 mV of drain-source voltage at sf,
   2.5 V, 0 C (design review finding 20). The pair is now w = 100 um,
   l = 20 um and the loads w = 160 um, l = 6 um, each at the area it had, so
   the pair's gate-source voltage rose and the loads' fell; the second stage
   keeps the loads' density at w = 320 um, l = 6 um. Operating points of
   the full-scale deck on the schematic: the input pair has 0.174 V against
   a saturation voltage of 0.133 V at sf, 2.5 V, 0 C and 0.252 V against
   0.132 V at ss_2v5_0c, the loads 1.23 and 1.19 V, the second stage 1.49
   and 1.44 V, and every sink servo device at least 0.5 V. The source's full
   scale there went from 615.8 to 619.7 uA.

Reference bias lines at wake-up
   After the source servo's first stage was given headroom, the source
   still woke in 5.0017 us at the sf, 2.5 V, 0 C crossing (extracted core).
   A wake-up run there with the bias and reference nodes saved (schematic)
   split the time: the bias block's nmos and pmos lines were at their
   levels 0.2 and 1.0 us after power-down's release, the source reference
   amplifier's 2.5 uA bias line only 1.5 us after it, then the gate line
   slewed for 1.2 us, undershot to 0.07 V, and the current settled 2.3 us
   after the electrode connected. That bias line carried 750 um2 of gate,
   600 um2 of it in the 30 uA pull-down (w = 60 um, l = 10 um); the sink
   reference amplifier's pfet bias line likewise carried 1200 um2 in its
   pull-up. The slew devices are now w = 23 um, l = 4 um and w = 45 um,
   l = 4 um, and the bias line comes up 0.4 us sooner. A first cut at the
   old ratios (w = 24 and 48 um) gave 31.2 and 31.7 uA instead of 30 uA at
   tt, because the shorter devices mirror with more current, and raised the
   active current from 243.0 to 246.5 uA in the clean-clone CI run of
   commit e133b60; the widths were trimmed back to 30 uA by an operating
   point of the two mirrors. Their current only slews the gate line, so its
   accuracy is not needed. With the first cut, schematic at sf, 2.5 V, 0 C:
   4.71 to 4.16 us; ss_2v5_0c: sink 4.02 to 3.21 us with its peak from 661
   to 620 uA, source 4.46 to 4.01 us; extracted core (signoff sim, one
   corner each): 4.424 us at the sf crossing and 4.255 us at ss_2v5_0c,
   against 5.0017 and 4.70 us. With the trimmed widths ``make crossed``
   gave 4.53 us at the sf crossing (circuits of commit d175f2e). The driver margins are 74.8 degrees or more at ss_2v5_0c
   (schematic) and 56.5 degrees at ff_4v6_70c (extracted core), as before. This was the third attempt on
   the crossing after the replica drain clamps and the servo's headroom.

Stability operating point with the held flags
   With the held flags in the drivers, every stepping method failed in the
   stability deck's operating point at ff_4v6_70c (extracted core) and at
   four of the eight crossed corners, and the transient fallback, in which
   the 1 H holds leave the electrodes far from their levels, left the servos
   in hold, so their loops at code 31 crossed no unity gain. Setting the
   flags and gates with ``.nodeset`` alone did not help. Dynamic gmin
   stepping stalls near 1.9e-7 S at sf, 2.5 V, 0 C, where the flags' 1 uA
   pull-ups lose to gmin, and source stepping fails at the default gmin of
   1e-12 S. With the nodesets and a gmin of 1e-11 S source stepping
   converged there with every flag set, but not at ss_2v5_0c, where 3e-11,
   1e-10 and 1e-9 S converged. The deck sets the nodesets and 1e-10 S, a
   conductance that only a node of 10 GOhm or more would notice. At
   tt_3v3_27c the nine margins with 1e-10 S were within 0.002 degrees of
   those with 1e-11 S (single-bench runs on the extracted core).

   The fix did not hold. In the clean-clone CI run of commit e133b60, whose
   reference amplifiers had new slew devices, five of the nine operating
   points at ss_2v5_0c fell back to the transient, and the readout loop,
   measured after the code-1 loops, found no unity-gain crossing, so the run
   failed. Three changes were tried with the core extracted at ss_2v5_0c:
   without gmin stepping (source stepping failed in the first operating
   point, whose servo loop then found no crossing); a 20 ms transient
   fallback (one operating point ran past 7 minutes and was stopped);
   nodesets on the electrodes (the code-31 points still fell back, with no
   crossing). The deck now holds the servos' flags and cascode gates
   through 1 kOhm at their pulse levels, since nodesets only guess them.
   All nine operating points then converged by gmin or source stepping at
   the three corners, with driver margins of 65.91, 73.84 and 56.48 degrees
   at tt_3v3_27c, ss_2v5_0c and ff_4v6_70c (65.9, 74.2 and 56.5 before)
   and readout margins of 88.22, 88.31 and 88.10 degrees. The sink and
   source loops are also measured in one AC run, and the readout with the
   code-31 servos, so the deck solves four operating points instead of
   nine (173 to 331 s a corner against 340 to 892 s).

Channel with every leaf extracted
   With all thirteen leaves simulated from their Magic extraction in the
   channel's configuration, the clean-clone CI run of commit 0a2b6bb failed
   two rows. The source/sink mismatch, mean and 3 sigma of 30 samples, rose
   to 3.25% at tt_3v3_27c (limit 3%; 2.88% with the core alone extracted),
   with four of the six bounds over the three corners outside the limit, and
   the readout settled in 5.078 us at ff_4v6_70c (limit 5 us; 3.78 us before).
   Every other row was met, among them a readout gain of 1.964 to 2.0 and
   a wake-up of 4.45 us at ss_2v5_0c. Neither cause is traced. The channel's
   configuration went back to the extracted core, and the nine leaves keep
   their own configurations.

Source split pulled under the electrode at the gap
   In the channel bench the gap's falling edge removes the sink code, starts
   RET's fall from VDD and presents the anodic code at once. The source's
   dummy cascode then pulls its split node down to about 1.2 V within tens
   of nanoseconds, while the electrode still sits near VDD until RET has
   fallen. The ELEC cascode's drain-to-body junction (its body is on split)
   conducts, and the electrode sinks current with both enables low: -448 uA
   for 0.35 us at tt_3v3_27c and -1.10 mA for 0.52 us at ff_4v6_70c
   (0.13 and 0.39 nC), and -47 uA at ss_2v5_0c, in the channel bench of the
   clean-clone CI run of commit d18b088. No row sees it: the pulse bench
   presents each source code 5 us after RET has fallen, and the charge
   figures integrate over the enables.

   RET cannot fall earlier, at the rising edge that ends the cathodic
   phase: the sink's ELEC gate takes about 1 us to turn off after its
   enable falls (tt_3v3_27c, schematic), and an electrode pulled under the
   sink's split node while that gate is still high would draw current out
   of the sink's dummy path. A slower source dummy would race RET's fall,
   whose speed is set apart from the dummy's. Fix: the gap is two cycles,
   one more than the plan's (architecture, Operation).
   RET falls at the falling edge of the first, 5 us after the sink's
   enable, and the anodic code arrives at the falling edge of the second,
   5 us after RET and 5 us before the source's enable. The Icarus bench
   checks that no source code arrives within 2 us of a RET edge (31
   failures on the one-cycle gap). Channel bench at tt_3v3_27c on the
   schematic, with the inner nodes saved: RET falls in 0.5 us with +8.4 uA
   through the pin capacitance and no current at ELEC afterwards; at the
   code edge the source's split falls to 1.18 V with the electrode at
   -0.22 V, and the only electrode current is a -19.7 uA edge of under
   0.1 us, the split node's fall coupled through the ELEC cascode's
   junction capacitance.

Peak at wake-up
   At wake-up the enable is present before the loop has settled, and the
   electrode connects at the detector's first trip, while the servo is
   still leaving hold and the gate line is still moving. On the schematic
   the current peaked at 661 to 928 uA (sink) and 893 to 1174 uA (source)
   at the three corners, against 1.1 to 1.9 mA before; the wake-up itself
   was 4.46 us at ss_2v5_0c. A detector that also trips on the loop's
   overshoot, or a dwell after the trip, would remove the peak; the dwell
   costs the wake-up row its margin, and neither is built. No row holds
   this peak.

Layout
------

Wire-load capacitor in LVS
   signoff refuses LVS while a drawn leaf's schematic holds a plain capacitor,
   which it reads as an ideal element. The common-drain estimate left the
   schematics of the drawn leaves.

Undersized via skipped in silence
   The kit's via procedures skip a via whose box rounds below the minimum
   size and only print "must be at least" to the log. The upper cascode's
   ring vias were lost that way when their centres fell off the 5 nm grid,
   and LVS showed the well as a separate net. Via rows are now rounded to the
   10 nm grid, and the layout build fails on that message.

Integer division in geometry
   Tcl ``expr {$w / 2}`` divides integers, so a w = 1 switch got its gate via
   off its contact and a width table drew the VDD track with zero height.
   Lengths go through ``double()`` before any geometry.

Guard-ring vias at the corners
   Ring vias on all four sides collided at the corners in both DRC decks. They
   stop 0.6 um short of each corner, and ring connections land mid-side.

Latch-up reach
   Magic's LU.3 rule wants p diffusion within 15 um of an n tap. The input
   pairs are drawn in rows of 25 um fingers, each with its own ring. The
   source reference amplifier's loads, first drawn as four fingers of 30 um,
   broke the rule at their centre and are now eight fingers of 15 um.

Wells of different nets
   Two pfet rings side by side broke the well spacing rules. Wells of the
   same net overlap, and wells of different nets (OUTD and split in the
   source array) stay 2 um apart.

MIM capacitor spacing
   A strap that ended 0.395 um short of a MIM top plate broke the wide metal4
   spacing, and separate capacitors placed 1 um apart broke capm.11. Straps
   land on the plate spine's end, and capacitors sit 1.5 um apart.

Third metal beside a MIM bottom plate
   The readout's first array put the metal2 tracks of each row 0.8 um under
   the plates above, and the via pads of the top-plate stubs broke capm.11
   (1.34 um in Magic) and capm.2b_a (1.2 um in KLayout). The tracks now start
   1.65 um under the plates, and the row pitch grew from 21 to 22.5 um.

Amplifier subcell in the readout's LVS
   With rdo_ota placed as a subcell, signoff stopped because the schematic of
   readout has no subcircuit rdo_ota. The readout's own configuration lists
   both schematic files for the one cell.

Stubs of one net too close
   In the redrawn sink servo two stubs of the same net stood 0.395 um apart,
   and their second-metal vias came 0.195 um apart (via2.2 and m2.2). The
   stub check guards only stubs of different nets, so the lower row was
   placed again with the stubs of a net either aligned or at least 0.6 um
   apart.

Shared track shorted by a moved row
   Two nets may share a channel track where their spans do not overlap.
   When the sink servo's settle load moved out of the logic row and the row
   started 12 um further left, the spans of settle_out and start_b met on
   their shared track, and LVS found start_b merged into another net. The
   row keeps its old starting point, clear of the shared spans.

Blocks
------

The figures in this section come from each block's own scratch decks, which
are not kept in the repository.

Readout gain at ff
   The folded-cascode gain fell to 40 dB at ff because the l = 2 um pfet
   cascodes drew impact-ionization current at 3 V. They are l = 4 um.

Readout offset
   A plain unity-gain reset left about 6 mV sigma at VRO. The feedback
   capacitor's far plate is now held at VCM during reset, so the offset is
   stored and cancels in the connect phase.

Readout loop opening at ss
   An nfet-only switch to VRO turned off above about 1.3 V at ss, 2.5 V, and
   the loop opened. It is a transmission gate.

Readout switch overlap
   The level shifters rise fast and fall slowly, so RSTB and CONN rose before
   RST fell, which gave -3.4 to -5.2 mV at ELEC and a gain of 1.78 at ff. The
   plate and offset switches are driven through a late-release inverter pair.

Latch master and slave both open
   On a slow STROBE fall the first flip-flop let a changed decision through.
   The master now runs on a strobe copy delayed by 85 to 210 ns.

Latch state lost at ff
   Held latch nodes flipped in ff transients at ngspice's default tolerance,
   when a 15 ns step crossed a strobe edge. The latches are static NAND
   latches, and every run uses reltol = 1e-4.

Level shifter power-up at ss
   With a keeper alone, the shifter settled mid-rail after a supply ramp at
   ss, 2.5 V, 0 C. It now has 50 fF of capacitive asymmetry, a wider pull-up
   on one side and a stronger keeper.

Efficiency below its stretch figure
   The model gives 39.47 to 39.55% at full scale and 2.5 V at the three
   corners (model bench, ``signoff sim`` on the commit that added it),
   against the stretch figure of 40%. The load takes about 0.17 uJ in a
   200 us phase at 620 uA, while VDD and VDIG supply 0.31 uJ of output
   current and about 0.12 uJ of quiescent current (236 uA at 2.5 V). The
   readout and the window comparators stay biased through the phases,
   although they idle while the drivers run. Powering them down during the
   phases is the next step; their share of the 236 uA was not measured, and
   the change is not made. With the pulse start through the dummy path, each
   phase also draws 10 us of full-scale current from VDD into the dummy
   cascode, and the model bench counts it: 37.59 to 37.67% at the three
   corners (``signoff sim`` of the model bench on commit 7332756).

Logic
-----

Reset state under Verilator
   Verilator starts every register at zero and sees no RSTN edge when reset
   is held from time 0, so pd and both RET lines read 0 until the first clock.
   The register state after reset is now all zeros, with pd and ret_gnd
   decoded as inverted registers.

Library name from vlnggen
   With .sv sources vlnggen writes a hidden ``.so``, because it names the
   library after a ``.v`` argument. The Makefile renames it.

Pulse limit on an inside reading
   BAL_FAIL could be raised with the electrode already inside the window,
   because the limit was also checked on inside readings and on the first
   finish pulse. A first inside reading at the limit, or one pulse before it,
   locked START out with about -38 mV on the capacitor. The limit is now
   checked only before a pulse that follows an outside reading.

Simulation time
---------------

The figures in this section come from single-bench runs of
``signoff sim signoff/minstim.toml`` with the core extracted, on 8 cores
shared with other runs, and from the clean-clone CI runs named.

Sign-off over its time budget
   With the core extracted, the channel had about 1,500 kit devices (982 in
   the core) and 1,500 parasitic capacitors, and ``make test`` took 36 to 40
   minutes in CI. On a machine shared with other runs, each pulse bench ran
   out of signoff's 30-minute limit. In an operating point, ngspice's default
   solver spent about a third of the time factoring and solving the matrix. The sign-off now
   selects KLU, which gave the same figures (the channel at ff_4v6_70c to 7
   digits) in about half the time. The four long transients (channel, pulse,
   wakeup, iq) set ngspice's default reltol of 1e-3 in their decks; against
   1e-4, the channel gave the same balance pulses and figures within 0.01% at
   tt_3v3_27c, ss_2v5_0c and ff_4v6_70c, the wake-up at ss_2v5_0c moved by
   5 ns and the active current by 0.05%; the pulse deck, with its largest
   step raised from 10 to 20 ns as well, moved each peak at tt_3v3_27c by at
   most 1.0% (3.4 uA). The readout bench, whose latches once needed 1e-4,
   keeps it. The pulse, wakeup and iq decks lost their idle stretches:
   pulses every 30 us instead of 40 us, the first wake 20 us after the
   supply ramp instead of 40 us, and 40 us of power-down before the current
   is averaged instead of 100 us. The channel deck starts its pulse at
   102.5 us instead of 202.5 us, 20 us after the balancing pass that follows
   reset, and ends at 1.7 ms (at ss_2v5_0c the same balance pulses and
   figures within 0.01%). The two configurations run side by side.
   The clean-clone CI run of commit 2ac426e, before the 20 ns step, took
   32.4 minutes, and that of commit 1ccb4c5 31.1 minutes, still over the
   30-minute aim: channel_reversed, which signoff starts about 14 minutes
   in, and the bit-4 fault's linearity runs (4.5 minutes) run on few cores
   at the end. With the compliance ramps of the next entry, the clean-clone
   CI run of commit 36d63a8 took 26.1 minutes; channel_reversed started
   10 minutes in. With the model and flow benches added ahead of it, the run
   of commit aede316 took 34.3 minutes: channel_reversed started 14 minutes
   in, and with three faults in the channel's configuration signoff ran the
   bit-4 fault's three linearity runs two at a time (7.9 minutes). The
   bias-reference fault moved to the core's configuration, whose fullscale
   bench includes the bias block; the flow runs on two threads instead of
   four; and the channel decks end at 1.57 ms instead of 1.7 ms, 25 us after
   the residual's instant, with steps of up to 1 us instead of 0.5 us
   (channel at the three corners and channel_reversed gave the same figures
   to five digits, in single-bench runs of 584 to 634 s). The clean-clone
   run of commit 78452fc then took 30.1 minutes, still over: channel_reversed
   again started 14 minutes in. The flow now runs on one thread, and the
   wakeup deck takes steps of up to 40 ns instead of 20 ns, which moved the
   wake-up by 2 to 16 ns (4.591 against 4.607 us at ss_2v5_0c), read the
   sink's wake-up peak at ff_4v6_70c 2.7% low (927 against 953 uA) and took
   209 s a corner in single-bench runs. Options that cut gmin stepping's
   iterations (noopiter, itl2 = 10, gminfactor = 1000) left the linearity
   deck's run time unchanged. The clean-clone run of commit 37c5c03 took
   29.1 minutes.

Gmin stepping at every DC point
   Every point of the DC sweeps (compliance, linearity, compliance_high) and
   every operating point falls back to dynamic gmin stepping. In the
   compliance deck at tt_3v3_27c that is about 1,500 Newton iterations and
   5.7 s a point, against 30 s to read the deck. Direct iteration fails even
   from the solution of a point 1 uV away, with itl2 up to 3,000, and with
   reltol, abstol, vntol, gmin, rshunt (down to 100 MOhm on every node),
   pivrel, either matrix solver or a resistor across each servo's second
   stage changed, so the iteration cycles rather than converging slowly.
   Single operating points and three-point sweeps of that deck, with parts
   removed or replaced: with both drivers removed, the bias block converges
   directly (55 iterations); with the sink servo replaced by an ideal
   amplifier of gain 1e4 to 1e10 closing the same loop, every point
   converges directly; the servo's first stage with an ideal second stage
   converges at every point after the first; with KLU, the sink array alone
   with its gate lines held fails, and converges when either the deselect
   or the ground-switch pfet stacks of its five bits are removed; swapping a
   single extracted leaf for its schematic turns the failure on or off with
   no pattern. An earlier run, with ideal bias and the servo's schematic,
   had it stop when the servo's upper cascode gate driver was removed; in
   the full deck with the extracted servo, removing that driver did not stop
   it. The cause is not found. Gmin stepping ends at the nominal gmin, so
   each point is a solution of the same circuit; the cost is run time.
   The compliance and compliance_high decks now ramp the drop in a 1 s
   transient with steps of at most 10 ms, where each time point converges in
   about two iterations. The ramp draws the electrode node's capacitance
   current: at tt_3v3_27c a 0.6 ms ramp read 15 nA below the DC sweep at
   0.5 V and a 6 ms ramp 1.5 nA, so about 0.01 nA at 1 s. Against the DC
   sweep, compliance read 6.78e-5 and 3.87e-4% at tt_3v3_27c (6.40e-5 and
   3.84e-4%) and 5.59e-5 and 0.01071% at ss_2v5_0c (5.23e-5 and 0.01071%);
   compliance_high read 0.02056, 1.68e-4, 0.0992 and 1.67e-4% at
   ff_4v6_70c (0.02056, 1.68e-4, 0.0992 and 1.46e-4%). A compliance run took
   59 s instead of 460 to 520 s, a compliance_high run 72 s instead of about
   200 s. Linearity, stability and iq still pay for gmin stepping at their
   operating points.

   The linearity deck now steps the code through a staircase of 20 us a
   code in a transient, with Gear integration, because the trapezoidal rule
   rang by +-0.26 uA from step to step in the current of the electrode's
   voltage source. At tt_3v3_27c with the core extracted each code's current
   was within 1e-5 uA of the DC sweep, DNL and INL agreed to four digits,
   and the run took 169 s against 315 s; the planted bit-4 fault reruns
   this deck at three corners after the other benches.

Wake-up at crossed corners
   Runs of each block's shortest bench at crossed corners (``make crossed``)
   found the source side waking in 5.28 us at ss, 2.5 V, 70 C and in 5.61 us
   at ss, 2.5 V, 0 C with low resistors and capacitors, over the 5 us limit,
   in a first version of the wakeup deck with 20 us of power-down before the
   source wake. While the source reference loop slewed its gate line down
   from VDD, its 20 uA reference held the replica drain at ground; the gate
   line ran on past its level while the replica dragged its drain, with the
   servo's input gates on it, back across 2.4 V, and the current peaked at
   1.1 mA before the gate line recovered with a time constant of about
   0.35 us. With low resistors the replica's drain voltage is smaller and
   its gate line has further to go. Each reference amplifier now has a diode
   on the replica drain (a pfet from VDD on the source side, an nfet to
   ground on the sink side) that holds the drain near its rail while the
   loop is off or slewing (1.19 V above ground and 1.37 V below VDD at
   ss_2v5_0c), beyond the servo's ready threshold and off at the 0.1 V
   operating drop. The sink gate line then overshot to 1.66 V against its
   1.37 V level, where it had reached 2.0 V against 1.50 V, and the sink
   current peaked at 656 uA. With the wakeup deck as committed,
   the wake-up went from 4.95 to 4.61 us at ss_2v5_0c, from 4.72 to 4.27 us
   at tt_3v3_27c and from 4.27 to 3.79 us at ff_4v6_70c, and was 4.73 us at
   ss, 2.5 V, 0 C with low resistors and capacitors (single-bench runs with
   the inner nodes saved). The source current still peaks at 1.1 to 1.9 mA
   at wake-up, because the reference amplifier's own first stage recovers
   from its rail for about 0.4 us after the replica drain crosses its level.
   The run of ``make crossed`` with the clamps then found two more misses.
   At sf, 2.5 V, 0 C the source wakes in 7.31 us, and in 7.43 us without
   the clamps, so the clamps did not cause it; its settled current is
   615.8 uA, 4 uA under the other corners. A wake-up run there with the
   source's inner nodes saved, and an operating point of the compliance
   deck, show the cause: the source servo's input pair has its gates at the
   replica drain, 125 mV below VDD, and its pfet loads take 1.34 V, so its
   drains sit only 30 mV above its common source (1.158 against 1.128 V).
   The input devices are in triode, the servo's gain and bandwidth fall, its
   offset is 0.97 mV (0.1 mV at ss_2v5_0c), and after the gate line's
   undershoot the common drain settles with a time constant of about 0.9 us
   instead of following the gate line. At the locked ss_2v5_0c the same
   devices have 79 mV. The mend is more headroom in the source servo's
   first stage (loads of lower vsg, with the second stage kept at their
   density), a change to a drawn leaf that is not made yet; the row stays
   listed. At ss, 2.5 V, 0 C with low resistors and capacitors the
   stability bench found no operating point (gmin stepping, true gmin
   stepping and source stepping all failed), and ngspice's transient
   fallback stopped after 10 us with the electrodes still far from the
   levels that the bench holds through 1 H, so no loop crossed unity gain.
   With starting guesses for the replica drains, common drains, gate lines
   and cascode gates near their working levels (``.nodeset`` in a scratch
   copy of the stability deck), true gmin or source stepping found the
   operating point there, and the driver phase margin was 59.6 degrees
   (readout 88.0 degrees), as it was without the clamps. The same guesses
   gave the same nine margins at tt_3v3_27c, but at ss_2v5_0c they sent four
   of the nine operating points to the transient fallback: one driver
   margin moved by 0.3 degrees, the readout loop found no unity-gain
   crossing, and the run took 10.6 minutes against about 4. They were not
   kept, and the row stays listed. The stability bench falls back to true
   gmin or source stepping at tt_3v3_27c and ss_2v5_0c too.
