Design notes
============

Each note records a failure met while the design was built, its cause and
its fix. Every figure here comes from the schematic (transistors with
junction areas and estimated wire loads, or the behavioural views where a
note says so), at tt unless a corner is named. It was taken from the block's
own bench run with ``signoff sim`` while the block was designed, or from the
loop bench (``benches/loop.py``) where the note is about the loop. The notes
on the injection repair also use uncommitted ngspice decks of the oscillator
or of the analog top (``spice/botlock.spice``) with REF and fixed codes and no
frequency loop, each run once at tt with the kit's combined models; they say
so. None comes from the model or an extracted layout.

Loop and benches
----------------

Behavioural views shorted their own ports
   The first behavioural edge extractor and BBPD never switched, and one
   transient aborted without a message. XSPICE digital nodes such as ``ck``
   and ``d`` had the names of the subcircuit's ports ``CK`` and ``D``, and
   ngspice names are not case sensitive, so each bridge drove its own input.
   The digital nodes now carry a ``d`` prefix.

A latched ring reported a frequency
   A ring latched in its common mode, with no swing, still gave 8471 MHz from
   its P0 = P4 crossings in the review's ceiling study (review F31), because
   the shared free-running measurement counted crossings alone. Every
   frequency measurement now also measures the lowest and highest level of
   each node it counts over the counting window and fails the run when a
   node swings less than half of its supply (``measure.check_swing``,
   ``oscillator.check_swings``).

The behavioural loop ran at 24 s a reference cycle
   The transient's print step of 2 ps also set its largest time step. The
   loop decks now use a 10 ps step and a 10 ps ceiling, and the truncation
   error control still refines every edge. The behavioural loop then took
   12 s a cycle.

Only one Icarus simulation runs in an ngspice process
   A second ``d_cosim`` instance with ``simulation="ivlng"`` stops with "This
   VVP simulation has already run", and mixing it with a Verilator instance
   crashed ngspice. The logic is therefore the only ``d_cosim`` instance in a
   deck, and the behavioural edge extractor is built from XSPICE primitives.

The loop pulled in one LSB every eight reference cycles
   At the tracking gain of one LSB per four net decisions, the behavioural
   loop at tt moved only 3 LSB in 30 cycles from a 6 LSB error, far too slowly
   for a transistor run. The logic now runs an acquisition gear: one LSB per
   decision after every entry into TRACK and after every FAST or SLOW slot,
   until the decisions have changed sign four times. The same behavioural run
   then went from +60 ps to -2 ps in 22 cycles.

Oscillator core
---------------

The ring ran at a few hundred MHz
   The pfet_01v8 at L = 0.3 has a threshold near 0.9 to 1 V, so at a VR of
   1.2 V the pull-up barely conducted. The ring devices use L = 0.15 with the
   pfet three times the nfet, and 2x minimum length was given up in the ring.

The injection mux costs 40 % of the ring's speed
   A ring without muxes ran at 1.7 GHz against 1.0 GHz with them, at VR of
   1.4 V. Every stage must carry the same mux load, so the transmission gates
   were set at the optimum of a width sweep and the main devices enlarged.

The ring latched in its common mode
   With the header enabled at the operating point, each complementary pair
   settled at the same level, because the four-stage ring with its crossed
   closing is an eight-inverter loop in common mode. Started from standby
   (EN rising) the ring oscillated at every corner, and a latched ring is
   started by the first injected REF edge. Benches start the ring from
   standby. A fix in the ring is still open.

Taps never crossed VR/2
   A minimum tap could not slew 25 fF at a VR near 1 V. Taps are 0.84/2.52 um.

The header mirror left saturation at ss_hot
   A 4/1 unit mirror at 46 uA a unit needed more than the 0.3 V left at
   1.71 V. The units are four times wider.

Slow restart from standby
   Parking the 3 pF mirror gate at VDD in standby made it recharge for tens
   of nanoseconds. The gate stays biased and the enable switch sits in series
   with the mirror drain.

VRD sat 150 to 500 mV above VR
   A long-L pfet level shift (threshold 1 V at L = 1) pushed the shifted node
   to ground, and then a high-impedance node set the pass gate. The follower
   uses a short-L level-shift pair, L = 0.5 sinks and a diode load.

SEL closed before the injected edge in band 0
   The replica carried a band bank, so its edge took 0.4 ns in band 0. The
   replica has no bank, and stage 0 gives the injected edge the band's slope.

The ring missed 800 MHz at ss and -40 C
   Band 7 at full code reached 716.5 MHz at ss, 1.71 V, -40 C with high
   resistors and capacitors, and 880.7 MHz at 125 C. The figures in this and
   the next notes come from scratch decks of the free-running oscillator
   (``benches/oscillator.py``'s deck, corner header as signoff writes it,
   schematic) unless a note names a bench. Three loads set the speed. The
   taps drew about a third of the header's current from VR; at -40 C the
   beta multiplier gave two thirds of its 125 C current, so the top of band
   7 was current-limited when cold; and each transmission-gate mux cost about
   60 ps on a stage delay of about 68 ps (ring at VR from the supply). A
   balanced ring that kept one mux in stage 0 would run every stage at stage
   0's delay, so removing the other muxes gains nothing. The taps now run
   from their own follower VRT, the bias resistor is n+ diffusion (next
   note), and the header's mirror and diode are three times wider with the
   mirror at 5 times its diode. Band 7 at full code reads 993.2 MHz at ss,
   -40 C and 1008.4 MHz at 125 C, with VR at 1.570 and 1.577 V (scratch
   oscillator decks on commit 783b86d, schematic), where the header runs out
   of headroom; row ``ring_fmax`` asks for 1000 MHz at both, and the
   ``.ci/run`` of commit 9ada03c read 993.4 and 1007.7 MHz in the tuning
   bench.

The bias current fell by a third when cold
   The beta multiplier's current follows 1/(mobility R squared), and with a
   high-resistance poly resistor (temperature coefficient about +0.5e-3/K)
   the DAC gave about two thirds of its 125 C current at -40 C. An n+
   diffusion resistor (about +1.4e-3/K), W 0.5 L 52, sized for the same
   current at tt, raised band 7 at ss, -40 C from 897 to 993 MHz at the same
   header (scratch oscillator decks, schematic). The bias bench's start-up
   rows and the dac bench's rows still hold at the three corners
   (``signoff sim`` on commit 783b86d, and the ``.ci/run`` of commit 9ada03c,
   schematic).

A mirror at 5.5 times its diode compressed band 7 at ss 125 C
   With the taps on VRT the ring draws less at a given VR, so at 5.5 times
   VR reached 1.567 V at full code at ss 125 C, the mirror left saturation,
   and band 7 spanned only 1.36 across the DAC (1002.5 against 737.7 MHz).
   At 5 times with the mirror three times the first cut's width it spans
   1.414 (1008.4 against 713.0 MHz), close to the 1.4 row (scratch
   oscillator decks, schematic); the tuning bench in the ``.ci/run`` of
   commit 9ada03c read 1.408 for ss_hot's smallest band.

The clocked mux stage was fast but injected a period pattern
   One trial merged the mux into stage 3 as clocked inverters: every stage
   had rail-side enables on its main inverters and an injection inverter
   whose enables sat at the output, stage 3's enables came from SEL, and the
   replica drove its injection inputs (design review, K1 to K4 and L1 to L6).
   With the taps on VRT and a mirror at 6.3 times, band 7 reached 1165 and
   1292 MHz at ss, -40 and 125 C (scratch oscillator decks, schematic). The
   inject bench on commit 0fa2de7 (``benches/inject.py`` at tt and ff_cold
   by hand, ss_hot in ``signoff sim``, schematic) then gave an F_REF
   component of 2.1 to 3.1 ps against row ``inject_pattern``'s 1.25 ps,
   after three rounds of repairs. A split of stage 3's supply current in an
   injected deck at ff_cold showed why: stage 3 drew 38 fC a cycle more than
   stage 2, most of it from the floating source node of its disabled main
   pull-up, which drained into Y3 when the injection pulled Y3 low and
   refilled from VR when SEL fell. Doubling VR's decoupling cut the pattern
   only from 2.44 to 2.01 ps. The injection pull-up also lagged the pull-down
   by 50 to 100 ps, because its own internal node emptied into YB3 when SEL
   opened, and SEL's fall came only 105 to 124 ps before stage 3's next ring
   transition at ss_hot. The trial is not landed; row ``ring_fmax`` lists it.

A ring left standby in its common-mode latch
   In the clocked trial every ring node rose together from standby, and at
   ss 125 C in band 3 at full code the ring settled into its common-mode
   latch about 10 ns after EN rose (scratch decks of commit 0fa2de7,
   schematic). A start cell that held Y0 low while VR was below about 0.6 V
   cured it. The start cell was not carried over to the landed ring.

The landed ring latches from its operating point at ss_hot (open)
   In the inject bench's start case (EN high from the DC operating point, a
   0.1 fC nudge on Y0) the landed ring runs at tt and ff_cold but rests at
   ss_hot with P0 = P4 = 1.181 V and VR at 1.163 V, every ring node low;
   the first ring did the opposite, latching at tt and running at ss_hot
   (``.ci/run`` of commit 9ada03c, schematic). Which corner latches follows
   the DC solution, and the transmission-gate ring has no start cell, so
   row ``ring_start`` stays in ``signoff/pending`` until one is built. With
   the balanced splitters the ring latches at tt instead and runs at ss_hot
   (``signoff sim`` of commits 2ce19ba and b23d0e1), although the splitters
   hold the same levels at DC.

Scratch decks without junction areas
   A scratch generator of ring variants gave its devices ``ad`` and ``as``
   with a micro suffix, and under the kit's scale of 1e-6 that made every
   junction about 1e-12 of its size. Its variants read 1166 MHz where the
   same stage from the xschem netlist read 896 MHz. Every comparison in
   these notes was run again with the xschem formula, and the design
   review's first candidate, which used the bad netlist, is marked so.

VRR's dips reached VRD and VRT
   VRR's follower shares its level shift, SHIFT, with VRD's and VRT's, and
   in the clocked trial VRR fell 234 mV at each REF edge and moved SHIFT by
   12 mV, VRD by 35 mV and VRT by 15 mV (design review L3, the reviewer's
   decks, schematic). SHIFT now carries
   about 0.7 pF of MOS decoupling, and VRR's pass device and decoupling are
   twice as large.

The drawn stage is slower than its schematic
   ``layout/ring.tcl`` draws one ring stage with its mux, band banks, taps
   and wire stubs (18.6 by 21.3 um), and ``layout/factor.py`` runs a
   four-stage ring of the extracted stage against the schematic one at ss,
   1.71 V, high R and C, VR and VRT from fixed sources (``make
   layout-factor`` on commit 783b86d: extracted layout against schematic). Each ring node carries about 13.4 fF of wiring against
   the schematic's 2 fF estimate, although the drawn drains share their
   diffusion. The factor is 0.869 to 0.875 in band 7 at -40 C and 0.891 to
   0.893 at 125 C, and 0.96 in band 0. So the schematic's band 7 must reach
   840 / 0.869 = 967 MHz at ss, -40 C and 840 / 0.891 = 943 MHz at 125 C for
   the drawn ring to reach 800 MHz with 5 % to spare. The first drawing, of
   the clocked trial's stage, carried 19.5 fF a node and gave 0.75. The
   slice was checked with Magic's full rule deck and matched against its
   schematic with netgen while it was drawn; it is not yet in a sign-off
   configuration.

The replica's inputs P and PB crossed 26 to 28 ps apart
   The inject bench read P and PB 28.3, 26.7 and 25.8 ps apart at tt,
   ss_hot and ff_cold, PB falling before P rose and rising after P fell
   (``.ci/run`` of commit 9ada03c, schematic). Both drivers of the splitter
   were 1.68/0.84 inverters into the replica's six-finger pull-ups, so every
   rising output trailed the falling one, and a pass gate cannot make up an
   error of the output stage. The drivers are now twice as wide at about
   3 to 1, the pass gate's pfet (rising edge) is wider and its nfet (falling
   edge) narrower, the first inverter of the true path was retuned against
   it, and the cross-coupled pair is two fifths of a driver. A scratch deck
   of the replica alone, REF through the kit's clock buffer and VRR held,
   read 27.6, 26.4 and 24.1 ps before and 4.1, 3.4 and 2.8 ps after. The
   REF path is 23, 32 and 16 ps slower, which moves the injected edge and
   RX together. The inject bench then read a worst pair skew of 4.46 ps at
   tt (``signoff sim`` of commit 2ce19ba), 3.07 ps at ss_hot (commit
   b23d0e1) and 3.55 ps at ff_cold (commit b2143d4), schematic.

SEL and SELB crossed 6 to 11 ps apart
   The same run read SEL and SELB 5.8, 8.0 and 10.5 ps apart. The opening
   edge of SEL passes the pass gate's nfet and SEL's pfet, that of SELB the
   first inverter's pfet and SELB's nfet, so the skew follows the balance of
   nfet and pfet, which moves from ss_hot to ff_cold. Each pass-gate device
   is now sized against the opposite device of the first inverter for its
   own edge (nfet against pfet on opening, pfet against nfet on closing),
   and the drivers are 3.0/1.0, three fingers. The scratch deck of
   ``selpulse`` alone with the mux, strobe-replica and wire loads read
   10.4 ps worst before and 3.1 ps after. Its window closes 19, 27 and
   15 ps later after REF, which costs row ``inject_sel_next`` as much: the
   bench read 162.6 ps at tt and 87.4 ps at ss_hot (the same runs), against
   185.7 and 121.9 ps before. The closing edge is still to be made faster.

The settle row did not see T1 - T0
   Review F30 found that after a phase step T1 - T0 decays by about a fifth
   a cycle while the injected edge has settled, and that the settled window
   from 130 ns was early. In a scratch deck of the inject bench's settled
   ring at tt, FCW 8, word 545 (old splitters), VR's cycle mean rose in
   steps of 539, 146, 51, 26 and 10 mV while its decoupling first charged,
   then by 1.11, 0.86, 0.65, 0.52 mV a cycle, a time constant of 36 ns,
   and T1 - T0 came within 2 ps of its last value only at 180 ns. The bench
   now fits VR's time constant in every injected deck to the steps of its
   mean over two reference cycles (the DCDL's CAL and TRACK passes
   alternate), prints it, and fails a deck whose settled window starts less
   than five time constants after the enable. At ff_cold, FCW 6, VR
   overshot at the end of its first charge and came back with a time
   constant of 48 ns (``signoff sim`` of commit 81c3058, schematic), so the
   fit starts at the first step of the approach's own sign. In the start
   deck at word 215 the same recovery took 55.4 ns and failed the deck with
   its window at 260 ns (commit b23d0e1), so the window now starts at
   290 ns. Each start case also counts the cycles until
   T1 - T0 is within 2 ps of its settled value: the settled window's value
   after a phase step, the mean of its last three cycles after a period
   step. Each case lasts four cycles and follows the one before it, so a
   case that does not settle within them counts as five.

Bias and DAC
------------

Code 0 gave 3 uA instead of 80 uA
   In ngspice's default mode an instance ``m=`` on a subcircuit replaces the
   ``m`` of the devices inside it (only ``ngbehavior=hsa``, which signoff
   sets, multiplies the two), and the MSB unit's source carried m = 32.
   Every DAC leaf device now has m = 1, so an instance ``m=`` means the same
   in both modes.

The bias start-up never released at tt
   A short-channel sensor lost to the pull-up. The sensor is 20 mirror units,
   so its release point tracks the bias at every corner.

The bias stuck at 8 % at ss and -40 C
   The start-up device tied PB to IBN, but PB sits below IBN at that corner.
   It now pulls PB to ground.

False 3 uA tails after DAC code changes
   Trapezoidal integration showed slow tails on the steering nodes for 20 ns
   after a code change. Decks that hold the DAC run with ``xmu=0.4`` or gear.

A code step held the DAC low for 150 ns
   Each steering pair dumped its off current straight into VDD, so a switched
   group's common node moved between IDAC's level and about a threshold below
   VDD, and coupled through the sources' gate-drain capacitance into IBN. IBN
   carries the gates of some 2000 long unit devices and recovers through the
   bias diode with a time constant of about 150 ns. The loop bench starts
   with every code at zero in the operating point, and the logic's reset
   codes arrive just after it, so IBN began 1 mV low and was still 0.24 mV
   low at 220 ns. VR sat 6 mV low and T1 - T0 about 110 ps below the
   fixed-code top at the same word, which the loop took for a lock word 5 LSB
   higher. A fixed-code deck whose codes stepped from zero at 1 ns repeated
   the loop's trajectory, and band and STEP histories did not (scratch decks
   at tt, word 548). The off current now goes into a diode at IDAC's level
   (six of the header's sixteen W 4 L 1 devices), so the common node holds
   still. In the same stepped deck IBN then stayed within 0.15 mV and T1 - T0
   approached the fixed-code figure. The dac bench's figures at tt did not
   move.

The tuning current's own noise broke lock
   The logic bench's noise runs (the logic in lock at FCW 8, with a seeded
   sequence of the tuning current's noise added to the word that VR
   follows, through each corner's injected gain and VR's lag) left TRACK 37
   times in six runs of 65536 cycles (``python3 benches/logic.py`` on
   commit 7e7cd94). The noise was 1.37, 1.48 and 1.41 LSB rms from 10 kHz
   at tt, ss_hot and ff_cold (``make tuning-noise`` on commit 15230dc), most
   of it between 100 kHz and 10 MHz. An excursion held T1 - T0 one-sided
   for longer than the lock detector's window of 32 decisions, the detector
   called the lock lost, and the word was searched again; with the word held
   the noise alone gave 5.01, 2.90 and 7.63 ps of jitter. In a scratch
   ``.noise`` deck at tt (word 536, VR held at 1.30 V) the beta
   multiplier's four devices carried about 63 % of the noise power, ahead of
   the DAC's fixed share (8 %) and the header's mirror (9 %). The DAC's units
   now take their gates from the bias through about 500 kohm of kit
   high-sheet poly, with the units' own 17 pF as the capacitor, and a
   switch shorts it while injection is off, so start-up, restarts and the
   searches see the bias at once. Ideal resistors of 100 k to 1 Mohm in
   that scratch deck cut the noise, weighted by VR's lag, to 0.51 to 0.35
   of its value. A first bypass of 0.42 um made row ``bias_start`` read
   1449 ns at ss_hot, because the bias bench reads the bias through the
   DAC; at 2 um it reads 670 ns. With about 500 kohm the noise runs at twice
   the noise still left TRACK once in 42 ms at ss_hot, so the resistor is
   about 1 Mohm (1003, 1153 and 852 kohm at tt, ss_hot and ff_cold). The
   table then reads 0.66, 0.73 and 0.67 LSB rms from 10 kHz (``make
   tuning-noise`` on commit 446bb90), and over 2^22 cycles a corner the
   logic never leaves TRACK at the noise itself, with 1.51, 0.97 and
   2.19 ps of jitter against 1.67, 0.97 and 2.55 ps with the word held; at
   twice the noise it still leaves once in 42 ms at ss_hot
   (``python3 benches/logic.py`` on commit c25fad9). The model's estimate
   at tt is 1.67 ps in all (``python3 benches/loop.py --model`` on commit
   446bb90). Because the filter's line keeps a code step's kick for about
   17 us, the loop deck holds its code lines at the preload from the
   operating point, where the logic's code step at the start had kicked
   the DAC for the first microsecond.

The bias filter's bypass left its charge on the gate line
   With the filter, the loop bench at FCW 6, tt did not lock in 48 cycles
   (``signoff sim`` on commit 446bb90): at the preload word T1 - T0 settled
   near -63 ps against the -17 ps that the open-loop decks' gain gives for
   2 LSB, and the word then climbed one LSB in four cycles. Starting with
   the old code step (no held preload) it settled near -45 ps, overshot
   to +16 ps and did not lock either. A probe of the loop deck showed EN
   and INJ rising together where the logic enters TRACK, and the filtered
   line 0.083 mV low from then on: the bypass's channel charge, held by
   the filter. In a deck of bias, DAC and header that charge cost 1.7 LSB
   of tuning current at tt and 2.0 at ff_cold. A dummy of half the
   bypass's width on the line, switched the other way, takes it up
   (0.01 LSB at tt; a full-width dummy overshoots by as much the other
   way). The loop then locked at FCW 6, tt (12.01 ps) and at FCW 8 at tt,
   ss_hot and ff_cold (7.20, 14.41 and 8.39 ps), and ``bias_start`` read
   437.97, 670.02 and 111.78 ns (``signoff sim`` on commit 3a244d9). The
   rest of the gap between the open-loop decks and the loop deck at FCW 6
   is not traced.

Edge extractor
--------------

The internal clock buffer rose in 350 ps
   In this kit's models a device with nf = 4 drove like one of W/nf. Wide
   devices use ``mult``.

The window decode missed its half period at 1.2 GHz
   Count, decode and the falling-edge retime had to fit in half a period.
   Window 1 is decoded one edge ahead into a rising-edge flop.

The count went 7 to 12 at 2 GHz
   The carry was too slow. The next count and the preset are one complex gate
   a bit, with lvt nMOS.

A short CK low before the injected edge was lost
   The count never restarted and the flags went stale. The clock buffers are
   stronger, and the clear is held until a CK edge samples it.

SELD was only 41 ps ahead of the injected edge at ff_cold
   On the ring with its taps on VRT, SELD rose 129.9 and 108.6 ps ahead of
   the injected edge at OUT0 at tt (FCW 8 and 6) and 58.7 and 41.3 ps ahead
   at ff_cold, against the 100 ps that the clear needs. These figures come
   from scratch decks of the inject bench's settled ring at the free-running
   word, run outside ``signoff sim`` (schematic, the corner's process, supply
   and temperature without its resistor and capacitor settings), with
   seldly's copies moved into the ring block as they were. The stage-by-stage
   times at ff_cold, FCW 8, showed where the margin went. The tap that
   shifted SEL to the VRR level took 85 ps, and its weak pull-down (0.84 um)
   gave the copy of stage 0 so slow an input that the copy took 203 ps
   against 129 ps for stage 0 itself. The level shift is now a copy of the
   replica's output stage (a ``ring_stage`` on VRR), which turns SEL round in
   44 ps with the edge rate that RY has at mux 0. Row ``seld_lead`` of the
   inject bench then read 209.0, 259.4 and 174.2 ps at tt, ss_hot and
   ff_cold (``signoff sim``, commit 454141e, schematic).
   The stage copy's gate charge on SEL and SELB opened SEL 14 to 17 ps later
   and moved SEL and SELB 6.6 ps further apart (scratch decks), and the
   injected ring's F_REF pattern at ff_cold, FCW 6, read 1.368 ps against the
   1.25 ps of row ``inject_pattern`` (same run). Two taps on VDD now buffer
   SEL and SELB ahead of the level stage, so the select nets carry only the
   taps' gates. With them and the balanced splitters, ``inject_pattern``
   read 0.710, 0.864 and 0.806 ps, ``inject_pair_skew`` 4.46, 2.94 and
   3.70 ps and ``seld_lead`` 167.4, 207.9 and 141.0 ps at tt, ss_hot and
   ff_cold (``.ci/run`` of commit 833f379, clean clone, schematic). With the
   strobe's taps on VRT instead of VRR, SELD was only 8 ps further ahead at
   ff_cold, FCW 6 (188.6 ps, scratch deck), so the copies stay on VRR beside
   the replica and their charge once a cycle stays off the ring's taps.

lvt nMOS outside the ring and the count bits
   The selector's gates (91 devices) and the seven flops that are not count
   bits used ``nfet_01v8_lvt``, which the specification keeps to the ring
   and the counter. They are regular ``nfet_01v8`` now. Only the four count
   bits keep lvt nMOS, in their own leaf ``tspc_dff_lvt``, and
   ``tests/test_lvt.py`` checks that no other cell has any. No device
   needed a new size. The extractor still counts right to 1711, 1294 and
   2168 MHz at tt, ss_hot and ff_cold against the ring's 1223, 1008 and
   1398 MHz (counter bench, ``signoff sim``, commits 6427183 and 454141e,
   schematic), against 1992, 1444 and 2509 MHz in the counter runs recorded
   for the landed ring with lvt nMOS throughout.

The extractor draws 306 uW in standby at ff_cold (open)
   The counter bench's standby case (EN low, CK running) read 306.3 uW at
   ff_cold against 8.5 uW at tt and 8.4 uW at ss_hot (``signoff sim`` of
   bench ``counter`` on commit 5240b7d, schematic). The same case on commit
   5bbb993, before the slot flop and capture, read 306.4 uW, so the capture
   adds nothing to it. With CK gated low the TSPC flops' output stages
   float, and a floating node into a static gate would draw such a current
   (review F23 found a standing path at sf), but the node has not been
   found. No row limits it yet.

FCW 6 read the CAL decision of the slot before
   The logic sampled the BBPD latch at REF falling, 4.5 to 5.5 ns after REF
   rising, while at FCW 6, ss_hot the CAL decision reaches Q about 5.17 ns
   after REF rising (review F18, from the ss_hot loop runs). A delay after
   REF falling cannot place the sample at every corner, because the kit's
   delay cells change about 2.8 to 1 between ss_hot and ff_cold (review
   F24). The extractor now alternates the slots itself with a static slot
   flop T, toggled on CK edge 3 while the logic's STEP level enables it,
   and captures Q and T in static flops on a strobe flop set on CK edge
   floor(FCW / 2) + 1. The logic reads that capture (QC, TC) at its next
   REF falling edge and never the live latch. The counter bench checks the
   strobe's edge, the slot flop's toggle and the capture read at REF falling
   at FCW 6 and 8, injected and free-running (row ``counter_strobe``):
   no case failed at tt, ss_hot and ff_cold (``signoff sim`` of bench
   ``counter`` on commits 7511f7e, bc48849 and 5240b7d, schematic), and
   ``counter_speed`` read 1.557, 1.414 and 1.703. With the capture flop's
   D input on Q in place of a
   kit buffer's input, ``bbpd_resolve`` read 0.384 ns at ss_hot against
   0.385 before (``signoff sim`` of bench ``bbpd`` on commit 5240b7d).
   In the loop bench at tt, FCW 8 (``signoff sim`` on commit bc48849,
   schematic) the CAL decision reached Q about 3.97 ns after REF rising,
   TC changed at 7.97 to 7.99 ns, edge K reached E1 at 9.93 ns and the
   TRACK decision reached Q at about 1.4 ns into the next cycle, so the
   capture came 4.0 ns after the CAL decision, 1.9 ns before edge K and
   3.0 ns after REF falling. The loop locked from cycle 12 and held
   within 11.27 ps over the last eight of 48 cycles. At ss_hot, FCW 8
   (``signoff sim`` on commit 24c6f30, schematic) the CAL decision
   reached Q at 4.21 ns at the latest, TC changed at 8.40 to 8.51 ns and
   edge K reached E1 at 10.16 ns, so the capture came about 4.2 ns after
   the CAL decision and 1.65 ns before edge K. That loop locked from
   cycle 11 and held within 8.31 ps over the last eight of 48 cycles,
   still rising by about 0.6 ps a cycle at the end. At ff_cold (commit
   b3d8624) the loop missed: T1 - T0 swung to -26.3 ps and back to
   -11.9 ps, 21.93 ps over the last eight cycles, much as the 20.09 ps of
   the run before the capture, so the capture neither causes nor cures
   that miss (see ``vrd_follower`` in ``signoff/pending``).

DCDL
----

Stacked muxes were far too slow at VRD
   Tristate-inverter muxes gave 1.8 ns at code 0 at VRD 1.25 V, because five
   levels of stacked PMOS sit near threshold. The taps go through one NMOS
   pass tree and a single restore.

The pulse was swallowed at VRD 1.0 V
   The fine node's fall took longer than the 0.5 ns pulse. An entry latch set
   by IN and cleared by OUT holds it.

Coarse steps of a whole inverter pair needed fine steps above 8 ps
   The taps use DC<4:1>, and DC0 is half a pair of switched load.

A code change can give one extra OUT edge
   When the code changes at 5 ns while the trailing edge of a CAL pulse is
   still in the chain, one extra edge can leave the line. It comes after the
   logic has sampled the BBPD, and the next real clock rewrites the latch.

The longest codes carried one pulse into the next
   With the faster ring the dcdl bench's full scan moved to band 4 at
   600 MHz, VRD 1.155 V at tt, where all codes at maximum give 4.23 ns. The
   entry latch was cleared from the line's output, so each pulse lasted as
   long as the delay and its trailing edge was still in the chain when the
   codes changed 4.5 ns after E1. That edge left the next pulse up to 24 ps
   late: in a deck with the coarse code held at 31, fine steps above DF 16
   alternated by about 110 ps, and the bench read a fine range of 121.1 ps
   at coarse code 31 against a 130.1 ps coarse step (``dcdl_gapless`` 0.931,
   ``signoff sim`` on commit fcca787, against 1.187 on the first ring).
   The latch is now cleared from H1, three inverters in, so the pulse in the
   chain is as wide as E1 and the line is idle before the codes change. In
   the same decks the fine range read 156 ps at coarse code 0 and 168 ps at
   31, against a largest coarse step of 129 ps. The latch's gates on H1
   lengthen the T1 to T2 pair by about 50 ps, so the step from coarse code 3
   to 4 grew from 74 to 127 ps; H2 instead gave 134 ps at code 5 to 6. The
   bench then read 1.208 at tt and 1.183 at ff_cold but 0.745 at ss_hot,
   where a fine unit is worth 4.0 ps against 5.0 at tt and the 22-unit half
   step (78 to 92 ps) fell well short of half a tap pair (about 115 ps), so
   the step from code 1 to 2 reached 154 ps. Scratch decks of that scan at
   ss_hot tried a shorter set pull-down on T0 (166 ps), a latch pfet of
   0.42 um on H1 (148 ps), a wider H1 driver (176 ps) and both of the first
   two (162 ps). The line now takes the 0.42 um pfet and a 26-unit half
   step: ``dcdl_gapless`` reads 1.121, 0.842 and 1.142 at tt, ss_hot and
   ff_cold (fine range 154.6, 113.6 and 147.2 ps against coarse steps of
   137.9, 134.9 and 128.9 ps), with fine steps of 5.80, 4.60 and 5.95 ps
   (``signoff sim`` of the dcdl bench on commit 986d0c2). At ss_hot the
   half step and the tap pairs still part, because the switched junction
   loads and the chain's inverters scale differently there.

The seam gap at ss_hot lies at the codes that FCW 8 needs
   Rows ``dcdl_seam_jump`` and ``dcdl_overlap`` judge both ends of DC 0 to
   11 at the 800 and 600 MHz points with the lowest VRD, at the DC codes
   whose fine range comes within 50 ps of T0, with the fine codes between
   the ends shaped like the full scan at DC 0. In ``signoff sim`` of the
   dcdl bench on commit 67154c3 (schematic) they read 0.96 and 5.51 fine
   steps at tt and 1.01 and 5.24 at ff_cold, but at ss_hot, 800 MHz
   (band 7, VRD 1.291 V), D(3, 31) ends 28.9 ps, 10.17 fine steps of 2.84
   ps, short of D(4, 0), and a borrow from DC 4 lands 8.92 fine steps from
   the delay asked for. That is the gap the transistor loop met at ss_hot.
   ``dcdl_gapless`` reads the 600 MHz scan, where the gap is from DC 1 to
   2 and the codes that T0 needs overlap by 6.42 fine steps. With the
   BBPD on its output in place of 20 fF the line is about 10 ps faster
   (948.0 against 958.5 ps at DC 0 DF 0, tt) and its largest fine step
   6.15 against 5.80 ps. Open with ``dcdl_gapless``.

A wired and tracking DCDL stepped 11 ps (not landed)
   The coarse chain still carries no wire load (review F20), and the fine
   range misses a coarse step at ss_hot. One attempt (branch ``i14-dcdl``,
   commits up to c8bb534, schematic) added 2 fF to each of the chain's 68
   nets, widened the entry latch's pull-ups and cleared it from H2, made the
   chain's inverters and pass tree twice minimum, moved the taps onto twin
   gates beside the chain, and made each fine unit the input of an inverter
   like the chain's behind a transmission gate, with a 30-unit half step.
   In ``signoff sim`` of its dcdl bench (tt and ss_hot on commit ccabe83,
   ff_cold on 4b4e94b) the fine range covered each code's next coarse step
   1.053, 1.080 and 1.033 times and a seam search landed within 1.10, 1.16
   and 1.01 fine steps of the asked delay, but the largest fine step read
   11.21, 13.88 and 8.33 ps against the 8 ps of row ``dcdl_step``, which the
   landed line meets. The wider chain takes about 28 fC a tap from VRD,
   whose only decoupling is the header's 3.4 pF, so VRD sags along a long
   pulse and the later fine steps widen (fine range 184 ps at code 0 against
   236 to 249 ps at codes 19 and 20 at tt). About 24 pF of MOS decoupling on
   VRD left VRD unsettled 80 ns after EN, and band 7 gave no output edge in
   its slot. The attempt is not landed, because it would lose
   ``dcdl_step``. It needs a VRD follower that charges more decoupling
   within the acquisition's eight cycles, or a line that takes less charge
   a pulse.

The delay depended on the time since the last pass
   The tap tree's internal nodes in ``dcdl_coarse`` are charged only through
   NMOS passes, whose last few hundred millivolts come in subthreshold. A
   pass pulls them from about 1.29 V to 1.02 to 1.1 V, and they recover over
   about 100 ns. With VRD held at 1.305 V by a source at tt (scratch deck of
   the DCDL alone, code 4/8, schematic), the delay read 1111.3, 1113.4,
   1115.3, 1116.8 and 1118.7 ps when the previous pass came 5, 7.5, 12.5, 20
   and 40 ns before. TRACK follows CAL by about 7.5 ns and CAL follows TRACK
   by about 12.5 ns, so at equal VRD the TRACK pass is 1.9 ps shorter at tt,
   5.0 ps at ss_hot and 1.3 to 1.5 ps at ff_cold. This part of the pass
   split is not VRD's. The transmission-gate select of the next note
   restores every node to VRD. In a scratch deck at tt with VR held at
   1.31 V (VRD 1.317 V, code 4/8, schematic) it read 1139.1 ps after 5 and
   7.5 ns, 1139.6 ps after 12.5 ns and 1140.1 ps after 40 ns, where the
   NMOS tree read 1109.7 to 1116.6 ps.

The tap tree gave no edge when slow and cold
   The coarse tap select was a tree of four NMOS passes with their gates at
   VDD. At ss, 1.71 V, -40 C it passed a high of only VDD - Vtn, 0.78 to
   0.80 V on BUS against a VRD of 1.16 to 1.53 V. The output inverter then
   hardly fell back between passes, its keeper (gated by that output) stayed
   off, and the next pulse left no edge. The dcdl bench's edge count (VR held
   at 0.67 and 0.91 of VDD, DC and DF moved between passes) read 59 of 64
   passes without an output edge in ``signoff sim`` at ss_hot with
   ``temp=-40`` on commit 2f41c04 (schematic), and none at tt and ff_cold at
   -40 and 125 C. Three repairs were tried in scratch decks of that count at
   ss, 1.71 V, -40 and 125 C, VR 1.146 and 1.556 V, and dropped:

   - Transmission gates in the four-level tree passed every edge at -40 C,
     but their junctions slowed the line by 90 to 320 ps, and at 125 C,
     VR 1.146 V, 18 of 32 pulses died in the slower tree.
   - A skewed inverter on BUS to switch the keeper either still lost 1 to
     31 of 32 edges at -40 C or slowed the line by 95 to 135 ps, and a
     keeper strong enough to lift BUS quickly lost edges at 125 C.
   - Two levels of transmission gates (four groups of four taps, DC<2:1>
     picking the tap in every group) passed every edge and were faster,
     but each group node then followed the tap of the selected position in
     its group, so every fourth chain node carried a group node. The coarse
     steps alternated 82 and 136 ps at ss_hot, and ``dcdl_gapless`` fell
     from 0.850 to 0.696 (``signoff sim`` of the dcdl bench on that
     attempt, schematic).

   The line now selects its tap with one-hot selects through two levels of
   transmission gates, so only the selected tap drives a group node and
   every chain node carries the same load. The entry latch's output T0
   pulls down through two nfets and reached BUS 41 ps sooner than a tap,
   which made the step from DC 1 to 2 183 ps, so the taps moved one pair
   down the chain (T1 to T16, with a new pair and a dummy stage at the end).
   BUS and every node of the select now return to VRD between passes, and
   the keeper is gone. In ``signoff sim`` of the dcdl bench on commit
   eba59f5 (schematic) no pass lost its edge at any corner at -40 and
   125 C. The coarse steps at ss_hot, 600 MHz point, are 82.0 to 109.8 ps,
   and ``dcdl_gapless`` reads 1.130, 1.072 and 1.142 at tt, ss_hot and
   ff_cold. The extra pair raised ``dcdl_low`` to 1082.5, 1103.1 and 1023.6
   ps, and the largest fine step is 7.08, 4.70 and 6.57 ps. At ss_hot,
   800 MHz, the 31 fine units of 2.82 ps still fall short of a coarse step
   there (``dcdl_overlap`` -6.29, ``dcdl_seam_jump`` 5.22 fine steps). In
   ``signoff sim`` of the loop bench on the same commit the transistor loop
   locked at tt (6.54 ps), ss_hot (12.50 ps, from cycle 12) and ff_cold
   (13.92 ps), and at FCW 6, tt (11.40 ps). The pass split read 2.07 and
   0.76 ps at tt and ss_hot but 3.40 ps at ff_cold against 1.97 before. In
   scratch decks of the line with VR held and passes 7.5 and 12.5 ns apart,
   as in the loop, the split at ff_cold went from -1.07 to +0.03 ps, so the
   TRACK pass's memory no longer offsets VRD's own move between the passes
   there.

A wider VRD follower moved the injected ring's pattern (not landed)
   A second attempt (branch ``i14-vrd``, commit 7b0ba6f, schematic) gave the
   VRD and VRR pass devices six times the first cut's W/L (L 0.15 um, 24 and
   48 um), set M10 to 1.2 bias units and kept one 0.85 pF capacitor on VRD,
   and made the inject bench fire the DCDL from OUT0 at the loop's own CAL
   and TRACK slots. In ``signoff sim`` of the inject bench VRD then moved
   0.34 and 0.30 mV between the passes at tt (FCW 8 and 6), 1.02 and
   2.42 mV at ss_hot and -1.02 and -0.65 mV at ff_cold against 0.5 mV, and
   the DCDL's delay differed by +1.58, -1.88 and +4.08 ps (FCW 8) and +1.13,
   -6.54 and +9.44 ps (FCW 6). At ss_hot, FCW 6, the CAL pass ends only
   about 1.5 ns before TRACK starts, while SHIFT, lifted about 1 mV through
   M13's gate after each pass, still settles over about 5 ns. The TRACK pass
   also runs across the next REF edge, whose VRR dip lowers VRD's mean over
   the pass by 1.3 to 2.3 mV at every corner. The same run read the F_REF
   pattern at ff_cold, FCW 6, as 1.409 ps against the 1.25 ps of row
   ``inject_pattern``, which the landed ring meets, and the cause (the
   follower or the bench's new pass times) was not isolated, so the attempt
   is not landed. VR was unchanged within 0.1 mV in free-running decks at
   ss_hot.

BBPD and phase buffers
----------------------

A StrongARM comparing D with its own complement stalled
   Near the flip, the losing side lost its only pull-down and the run failed
   with a time step too small. With a fixed reference, D's continued rise
   fought the latch. The sense amplifier is a double-tail comparator.

The first double-tail lost its decision
   The first stage finished before the latch was powered. A narrower tail, a
   faster clock inverter and a latch driven from both polarities took the
   resolve time at ss_hot from 0.47 to 0.385 ns.

Phase-buffer duty of 42 to 46 %
   A single mirror-load OTA has a slow edge. Two OTAs, one with its inputs
   swapped, are blended onto one node.

Phase-buffer duty of +-5 % under mismatch
   Minimum mirrors were too small. Mirrors of 1 by 0.5 um and tails twice as
   wide gave +-1.2 % over six seeds.

Transistor loop bench
---------------------

The free-running search found no oscillation
   The first transistor search started from ``uic`` with the bias enabled at
   1 ns, and the bias needs about 430 ns to start. The search decks now keep
   the bias on from the operating point and enable only the header, as the
   loop does, and the loop deck starts from its operating point.

The loop's logic did not run from a path with capitals
   In a copy of the project under a folder with capital letters, the logic
   in ``d_cosim`` stopped with "Unable to open input file" and the loop bench
   found no code log, because ngspice lowercases the strings of a ``.model``
   line. The bench now copies the logic beside its deck and names it
   without a folder.

The dcdl bench lost a 600 MHz point
   With the new header the ring in band 2 near 600 MHz gave no frequency at
   tt, and the bench stopped. The single-slot decks counted five periods in
   a 10 ns window, which a 600 MHz ring whose first edge comes late does not
   fill. Periods are now counted at 400 MHz, four in a slot. The same count
   is the likely cause of the points lost at ff_cold (review F7).

Early period counts read above the ring's highest frequency
   Counting periods from the fourth rising edge after the enable gave 1.36 GHz
   in band 1 at ff_cold, where band 7 at full code runs at 1.23 GHz. Periods
   are now counted after 20 ns, once VR has settled.

The DCDL preset failed at ss_hot
   The preset bracketed T0 between coarse codes 0 and 31, and code 31 at
   ss_hot outlasted the deck. The bracket now ends at coarse code 8, which
   covers T0 at every corner (about 944 to 1630 ps at tt).

Each deck spent a minute expanding its subcircuits
   ngspice spent 56 s on subcircuit and parameter expansion of the loop deck,
   mostly for the DAC's 595 devices, and about 40 s a reference cycle in the
   transient, although the DAC's 11 code groups and its fixed share each
   switch as one. Each group is now one set of unit devices under an instance
   ``m=``: an MSB group is ``dac_unit`` (the sources) with ``dac_switch`` (one
   steering pair), an LSB group is ``dac_lsb``. The DAC fell from 310 to 60
   devices. A free-running ring deck at band 6, M = 15, L = 39, tt kept its
   frequency (799.364 MHz) and mean VR (1.19695 V) to every printed digit and
   ran about three times faster (25 to 31 s against 9 to 11 s a deck, on a
   machine loaded 2 to 2.7), and the dac bench printed the same figures at
   every corner. The fixed share stays in MSB units, because as 800 LSB units
   its switches slowed the DAC's settling to 0.1 LSB and failed the dac bench.
   The kit draws mismatch once an instance, so a group under ``m=`` carries a
   single unit's mismatch. No bench simulates DAC mismatch yet; one that does
   must expand the groups unit by unit.

A positive start error left the injected edge outside SEL
   SEL opens only about 34 ps before the replica edge reaches the mux at tt.
   A ring started fast by 6 LSB (0.3 %) brings its own edge FCW about 30 ps
   early, at the edge of that window, and a behavioural swap run started fast
   lost its injection. The loop bench then started 6 LSB slow. Since the
   window repair (below) SEL opens about 290 ps before the injected edge at
   tt, and the bench starts 2 LSB below its preset word.

The lock test required a 312 ps injection delay
   The first test asked that the injected edge fall within T0/4 of REF, but
   the path from REF through the clock buffer, replica, mux, stage and tap
   takes about 0.6 ns. Lock now requires a steady injection delay, within
   15 ps over the held cycles, besides the size of T1 - T0 and the edge count.

The DCDL calibration crept in one fine step every two cycles
   In the first signed-off loop run at tt the DCDL preset, taken from a deck
   with the DCDL alone, was short of the loop's balance by the BBPD offset and
   the skew of the E1 and E2 paths. CAL raised the fine code from 4 to 12 in
   16 reference cycles and was still rising, and the tuning word followed the
   short DCDL upward, so the run ended unlocked. The logic now calibrates the
   DCDL four fine steps a decision after each entry into TRACK, until its
   decisions have changed sign twice.

The injected edge drifted away from REF
   In the signed-off loop at tt the ring, once injected, ran about 2 % slow
   and its injected edge wandered 400 to 1500 ps after REF. A deck with only
   REF, the select pulse and the ring at band 6 showed the same: the ring's
   first edge after REF came 132, 247, 338, 433, 515, 565, 588 ps after it in
   successive cycles (uncommitted deck). SEL opened 131 ps after REF, but the replica edge had
   already crossed at 104 ps, so the REF edge reached the mux before the
   window opened and the ring's own edge was never replaced. The replica now
   delays REF by six VDD inverters ahead of a balanced splitter and runs from
   VRR, and SEL is closed by the injected edge itself, through copies of the
   mux and stage 0 on VRR (RX). In the same deck the window opened 185 ps
   after REF, the injected edge reached the mux at 474 ps and SEL closed
   305 ps after it, and the ring's first edge after REF held at 761 to
   764 ps from the second injected cycle on.

VR stepped up at every injection
   In an uncommitted oscillator deck with the replica on VRR and 2.7 pF on
   VR, VR rose 15 to 30 mV at each
   injection and decayed in 2 to 3 ns, so the periods after the injection
   read 1220 1234 1242 1246 1248 1248 1249 ps. With VR held by an ideal
   source the pattern went away, so VR alone caused it. While SEL is high,
   stage 0's input is charged by the replica from VRR instead of by stage 3
   from VR, and the current-fed VR keeps the charge it did not deliver. Each
   mux now has a dummy path: during SEL the ring input charges a copy of a
   stage's input gates on VR, and the copy is cleared to ground while SEL is
   low. VR then stayed within 1.3 mV and the periods read 1270 1269 1269 1269
   1269 1269 1269 ps.

The period pattern grew by itself under injection
   An uncommitted deck of the whole analog top at tt, held at a code whose free-running period was
   1249 ps, still settled to 1203 1226 1238 1244 1247 1247 1248 ps with T1 at
   1353 ps, and VR stepped up 23 mV at each injection, although the ring's
   charge per period stayed within 4 fC of its free-running 850 fC. Under
   injection the ring must make eight periods a reference cycle, so a long T1
   leaves the header's current on VR, VR rises, the next periods shorten and
   T1 grows again. With 2.7 pF this loop has a gain near 2 and the pattern
   holds itself up. Its gain falls as 7 k I / C_VR (k about 2.2 ps a mV of
   VR, I about 0.68 mA) once VR's time constant is longer than a reference
   cycle, so VR now carries about 16 pF. The same deck then settled to 1241
   1243 1244 1244 1245 1245 1246 ps with 3 mV of VR ripple. VR now takes 50
   to 80 ns to charge and settle after the enable, so the free-running benches
   count periods from 80 ns.

The loop did not settle after the injection repair
   In the loop at tt (``signoff sim``, 32 cycles, preset 2 LSB below the
   free-running code) the injection held, at 787 ps after REF within 1.4 ps,
   with eight edges every cycle. T1 - T0 first fell from +20 to -149 ps in
   six cycles, and the FTL then raised the tuning word one LSB a TRACK slot,
   bringing T1 - T0 back to zero after 20 cycles. It kept rising to +41 ps at
   the end of the run. Under injection VR settles where the ring's charge for
   eight periods equals the header's charge for a reference cycle, so a DAC
   LSB moves T1 - T0 far more than the free-running K_DAC-VCO suggests
   (11.7 ps in the open-loop top at tt, against 4.3 ps from 0.54 ps of T0),
   and VR's 16 pF adds a lag of about 26 ns. Whole-LSB bang-bang steps can
   neither settle inside 15 ps nor avoid overshoot. The logic now dithers
   the DAC with the integrator's 3-bit fraction at every REF falling edge
   (first-order sigma-delta), so VR's decoupling averages it to 1/8 LSB, and
   a gear starts at one LSB a decision and halves the step at each reversal
   of the BBPD decision (review H1 to H7).

Starting VR near its operating point moved the ring
   To shorten the search decks, VR, VRR and VRD were started with ``.ic`` at
   the means of an earlier deck. At tt, band 6, word 551 the free-running
   ring then read 806.5 MHz after 25 ns and 797.3 MHz after 120 ns, against
   800.1 MHz for the same deck started from zero and counted from 80, 130 or
   180 ns (scratch decks of ``benches/loop.py``'s oscillator). Some node
   keeps the forced operating point for over 100 ns, so every deck still
   starts from zero with EN rising at 1 ns.

The preset started the loop far from lock
   The loop bench preset its word 2 LSB below the free-running word, and a
   review of the loop log put the lock word under injection several LSB
   higher. The bench now runs the whole analog top at two fixed words, with
   STEP alternating as the logic drives it, and presets 2 LSB below the word
   where T1 - T0 crosses zero. At tt the two runs read +29.8 ps at word 553
   and +123.2 ps at word 561 after 150 ns, and +37 and +86 ps at words 553
   and 557 after 300 ns (scratch decks of the same top), a lock word of 550
   and 12.2 ps of T1 - T0 a LSB. The loop itself (``benches/loop.py`` at tt
   outside sign-off, 40 cycles) still crossed zero only near word 558,
   because of the band caps' memory below. Open.

The band caps remember the ring's past swing (open)
   An open band cap's bottom plate floats between its MIM cap and the
   switch's drain junction, and the junction clamps its negative swing, so
   its level is set by the largest swing it has seen. At tt, word 557, the
   whole top at fixed codes settled at T1 - T0 +85 ps when it started in
   band 6 and at +70 ps when it spent its first 5 ns in band 4, as the
   logic's reset leaves it; with the logic driving STEP, EN and the band it
   settled at +66 ps. In the loop the start left a disturbance of about
   -130 ps against a lagged model of the fixed-code top, which decayed over
   some 150 ns (scratch decks of the top). Two pull-ups on each open bottom
   plate were tried in the same deck. A pfet (W 0.42, L 8) to VDD removed
   the memory (both starts settled at -123 ps) but slowed the band by about
   210 ps of T1 - T0 through its gate capacitance. A 500 kOhm poly resistor
   to VDD removed it too but slowed the band by about 430 ps through the
   resistor's own capacitance and left a period-2 pattern of 40 ps. Neither
   is taken yet, because either moves every band and needs every bench run
   again.
   The FTL now doubles its step after four decisions of one sign, so it can
   follow the drift, and the loop bench runs 56 cycles.

The loop held a limit cycle of +-24 ps at tt on the faster ring
   With the taps on VRT the ring draws about half its former current from
   VR, so VR's 16 pF follows the word more slowly under injection. In
   ``signoff sim`` of the loop bench at tt on commit 4832489 (schematic)
   T1 - T0 crossed zero at 200 ns, the TRACK decisions turned two slots
   later, and T1 - T0 went on rising for about 60 ns more, to +24 ps; it
   then swung to -23.6 ps and back with a period of about 32 reference
   cycles, in runs of 7 and 8 TRACK decisions of one sign, while the CAL
   decisions alternated and DF stayed at 4 and 5. Each run of four doubled
   the step, so the gear never left whole and half LSBs (L moved 51 to 57),
   and the bench read 23.61 ps over its last eight cycles against 15. In
   scratch runs of the model's loop (``model/mdll.py``, K 10.1 ps a LSB,
   VR's lag 55 ns, the decision two cycles late), the run-out after four
   decisions kept a 17.5 ps cycle from a start 2 LSB low; after sixteen
   decisions, with half an LSB a decision after a preload, the last eight
   of 48 cycles stayed within 6.4 ps and the cycle died away to 2 to 5 ps at
   VR lags of 30 to 80 ns. The logic now starts TRACK after a preload at
   half an LSB a decision and doubles the step after sixteen decisions of
   one sign. In the ``.ci/run`` of commit 9ada03c (schematic) the loop at tt
   locked from cycle 12 with 13.67 ps over its last eight cycles, but
   drifted from +6.9 to -13.7 ps while the word held, which the VRD split
   between the CAL and TRACK passes would explain (``vrd_follower`` in
   ``signoff/pending``).

The loop ran the ring on the logic's reset codes
   With the dithered word and the gears, the loop at tt (``signoff sim``, 56
   cycles) rose one LSB a TRACK slot from its preset 548 to 559, turned,
   then had to follow a lock word that drifted down from about 558 to 551
   over 300 ns, and ended with T1 - T0 between -19.1 and +7.3 ps over its
   last eight cycles (-2.8 ps in the last). The ring had run from reset on
   the logic's own reset codes (band 4, word 544, DC and DF 16) for up to
   35 ns before the preload reached them, and the band caps kept that start
   (note below). EN now stays low until TRACK, so the ring starts from
   standby with its own codes, as in the fixed-code decks, and the logic
   ignores its first eight slots while VR charges (review F14 and H4). In
   the ``.ci/run`` of commit 3bf0eee the loop then locked at ss_hot (14.05
   ps, from cycle 33 of 48) but not at tt (31.2 ps) or ff_cold (74.1 ps).
   At tt T1 - T0 still swung from +100 to below -100 ps between 100 and
   200 ns, after the eight ignored slots, and the word rose from 548 to 557
   before it turned, so the loop's lock word still sits about 5 LSB above
   the fixed-code top's. Open.

The behavioural views no longer fitted the ring
   The swap runs (``benches/loop.py --behavioural`` at tt, outside sign-off)
   stopped at the DCDL preset, because the behavioural DCDL spanned only 894
   to 1008 ps. Its line is now fitted to the transistor line at tt (865 ps
   plus 85 ps a coarse step and 4.3 ps a fine step). The behavioural ring
   divided by VR and gave 0/0 when started from standby, its replica edge
   reached the mux 34 ps after SEL opened, and its select strobe replica (an
   RC of 1 kOhm and 0.25 pF) swallowed the 130 ps SEL pulse, so SELD never
   rose and the word ran away. The ring view now floors VR in its stage
   function, delays the replica edge to about 470 ps after REF, closes SEL
   from a copy of stage 0, draws the charge a CMOS ring would from VR, and
   makes SELD from SEL through a stage copy and a real ``phbuf``. With these
   views the all-behavioural loop locked at 9.7 ps, and so did the runs with
   ``phbuf``, ``bbpd`` and ``edgex`` swapped to transistors; the ``dcdl`` and
   ``selpulse`` swaps missed by a few ps and the tuning swap was not run to
   the end (``signoff/pending``, swap_runs).

A run folder's .spiceinit hid signoff's start-up file
   To shorten model loading by hand, the shared bench set-up wrote a
   ``.spiceinit`` with ``set skywaterpdk`` into each run folder. ngspice reads
   only the first start-up file it finds, so under signoff the decks lost
   signoff's settings (``ngbehavior=hsa`` among them), and the dcdl bench at
   tt moved three figures in their last digit (805.30 to 805.28 MHz, signoff
   sim). Under signoff the run folder now has no start-up file of its own; by
   hand it keeps ``set skywaterpdk``. No committed run used the bad file.

T1 - T0 of the open-loop top depends on the time step
   The whole top at tt, word 553, fixed codes (uncommitted scratch decks), read T1 - T0 +40.8, +31.2,
   +5.1 and -44.4 ps after 150 ns with a largest time step of 5, 10, 20 and
   40 ps, and VR 1208.5, 1208.3, 1207.5 and 1206.0 mV. Under injection VR
   integrates the small charge error of each step. Every bench keeps 10 ps,
   about 15 ps from the converged figure, and the loop absorbs the offset as
   a shift of about one LSB in its lock word. The same decks took 629, 277,
   196 and 187 s.

   The damping of the trapezoidal rule (``xmu=0.4``) causes most of the
   error. The same deck with plain trapezoidal integration read +42.3 and
   +24.5 ps at 10 and 20 ps, and with second-order Gear +42.3, +25.8 and -47.7 ps at 5, 10 and
   20 ps (scratch decks copied from the loop bench of the ``.ci/run`` of
   commit 3bf0eee, run side by side). A 20 ps ceiling saves under a
   third of the run time (277 against 196 s), because the truncation error control refines every
   edge anyway, so the ceiling stays at 10 ps. The damping stays until the
   false tails that it was added for are shown gone without it.

The loop bench outgrew its 30 minutes
   In the clean-clone ``.ci/run`` of commit 9ada03c (schematic) the loop
   bench took 50.6, 46.5 and 53.8 minutes at tt, ss_hot and ff_cold. Its
   searches ran one deck after another (three band probes and two word
   probes in turn, then five free-running decks of the whole oscillator for
   the DCDL preset), a two-cycle timed run estimated 21 s a reference cycle
   where the loop deck then took about 34 s, and the loop deck always ran 48
   cycles. The searches now run side by side in two rounds (three bands at
   mid-code, then two words in the chosen band). The DCDL preset is read
   from the two open-loop runs of the whole top, whose DCDL code steps
   through a ladder of one code a pass, each delay divided by the ring
   period of its own cycle. The timed run is gone, and the loop deck runs in
   ngspice's pipe mode, paused every two cycles and stopped once the lock
   measure has held for 12 cycles, or at 48. In ``signoff sim`` of the loop
   bench at tt on commit dafad2e (schematic) the searches took 10.2 minutes,
   the loop deck stopped after 32 cycles at 33 s a cycle, and the bench took
   27.9 minutes and 32.7 CPU-minutes on a machine loaded to 11 to 13. The
   open-loop runs read the same T1 - T0 as with a fixed DCDL code (+36.1
   and +117.1 ps at words 539 and 547), so the ladder does not reach the
   ring, and the preset was DC 6 DF 9 against DC 6 DF 12 from the
   free-running oscillator. A paused and resumed transient gave the same
   edge times to seven digits as an uninterrupted one (scratch deck of kit
   inverters).

   A run that stops after 12 held cycles cannot show a drift that comes
   later. The 48-cycle run of 9ada03c at tt locked from cycle 12 and then
   drifted from +6.9 to -13.7 ps while the word held, and the run above
   ended with T1 - T0 moving from +1.1 to -3.9 ps over its last four cycles.
   The two open-loop runs of the whole top, eight minutes side by side, are
   now most of the searches.

   The DCDL bracket now follows T0 = T_REF/FCW through the ladder, which
   reaches DC 17, where the fixed bracket of DC 0 to 8 missed 1667 ps at
   FCW 6. In ``signoff sim`` of bench ``loop_fcw6`` at tt on commit 7dfc90e
   (schematic) the preset was DC 10 DF 26 in band 0, and the loop locked
   from cycle 20 with 4.45 ps over its last eight of 40 cycles, but the
   logic's sample at REF falling came only 0.127 ns after the CAL decision
   was valid at the BBPD latch, against 1.029 ns at FCW 8. The bench took
   32.8 minutes and 34.2 CPU-minutes there, on a machine loaded to 12 to 13.

The loop counted held cycles while the DCDL was still calibrating
   In ``signoff sim`` of the loop bench at ss_hot on commit 7a206bb
   (schematic) the ladder's fine step read 2.0 ps (1.59 thousandths of a
   ring period) and the preset was DC 4 DF 3. The first CAL decisions
   borrowed to DC 3 DF 15, climbed four fine codes a decision to DF 31,
   carried to DC 4 DF 16 and were still stepping down (DF 12, 11, 10) when
   T1 - T0 had stayed within 4.38 ps for 12 cycles, so the run stopped and
   read locked with the DCDL, and so the TRACK comparison, still moving.
   A held cycle now also needs the DCDL at one coarse code and within two
   fine codes over the held cycles, and the lock figure needs the same over
   the last eight.
   Run again on commit c90ce18, the DCDL stepped down one fine code a
   decision from DC 4 DF 16 to DF 3 and turned only at 460 ns, T1 - T0
   followed it to +16.05 ps, and the run ended unlocked at its 48 cycles in
   19.0 minutes. The preset was right, since the line came back to it, but
   decisions made while VR still settled carried it across the seam
   (review F17, F26). Open.

Real drivers on the oscillator body cost the FCW 6 loop its lock (not landed)
   Review F20 asks for kit drivers on every bench input. With kit buffers
   on EN, the codes and, free-running, REF, SEL and SELB of the shared
   oscillator body (commit 4aeef93, clean-clone ``.ci/run`` of commit
   227d024, schematic) the free-running ring ran 0.04 % slower (802.3
   against 802.6 MHz at band 4 mid-code, tt); the cause was not isolated
   (a buffer's output resistance lets the ring's switching move the gates
   that it drives, which no deck has measured). The FCW 6 loop bench's word moved
   from 507 to 508 and its DCDL preset from DC 10 DF 27 to DC 11 DF 5, the
   same delay on the other side of a seam. Read cycle by cycle: the logic
   ignored the first eight slots to 145 ns, CAL stepped DF from 5 to 1 and
   0, the next step crossed to DC 10 and searched DF (16, 24, 28, 26, 25,
   24) until 295 ns with the word held, and T1 - T0 sat at -47 to -36 ps
   from 110 to 340 ns. Then the word climbed one LSB each 40 ns and T1 - T0
   reached -2.6 ps at 470 ns, too late for the 48-cycle run, so
   ``lock_fcw6`` read 0; from DC 10 DF 27 the loop had locked from cycle
   28. In the same run the ring at ss_hot stayed latched from its DC
   operating point (``ring_start`` 0, 1 before). The buffers are taken off
   again and F20 stays listed. A seam search among the first CAL decisions
   holds the word for ten cycles, so the FCW 6 lock depends on which side of
   a seam the preset falls; letting TRACK act during a search, or a preset
   that keeps DF away from its ends, is open.

The loop and inject benches ran last in CI
   In the clean-clone ``.ci/run`` of commit a151e0a (49.5 minutes, 370.0
   CPU-minutes) the tuning bench ran its whole sweep at each corner's ends
   of the temperature range, where only ``range_high`` and ``ring_fmax``
   are judged, and filled all eight of signoff's slots for 8 to 16
   minutes; the run's start times show signoff starting the benches in the
   order that the rows first name them, so the inject benches began 22
   minutes in and bench
   ``loop_fcw6`` 25 minutes in, and ran to the end. The tuning bench now
   runs only band 7 at full code in those runs (1184.8 MHz at tt, -40 C,
   as in the whole sweep), the shorter command benches went to nice 10, and
   the project's rows name ``loop_fcw6`` and ``inject`` first. In the
   ``.ci/run`` of commit 227d024 the loop bench's searches took 7.6 to 8.0
   minutes against 14.5, and the bench 24.0 to 29.9 minutes, but the run
   still took 49.4 minutes and 353.7 CPU-minutes, because the inject benches,
   then still at nice 10, began 21 minutes in and took 21.8 to 26.1
   minutes, and the tuning bench still ran its whole sweep at ss_hot, 125 C
   and ff_cold, -40 C, the corners' own temperatures. The tuning bench now
   also takes a run folder named for a temperature as such a run, and the
   inject benches run at normal priority: the ``.ci/run`` of commit 5cdae65
   took 40.1 minutes and 299.3 CPU-minutes, with the loop bench at 25.5,
   22.5 and 28.5 minutes.

CI ran past its 120 minutes
   The ``.ci/run`` of commit 1ef7821 did not finish within CI's 120
   minutes. On this 8-core machine its clean-clone run was stopped after 40
   minutes with the dcdl bench not yet done at any corner and the counter,
   inject and logic benches not yet started; the dcdl bench at tt had run 24
   of its 35 decks in that time, close to its 60-minute time-out. The dcdl
   bench simulated both ends of all eight bands and searched every band that
   reaches 800 or 600 MHz, though its rows read only the slowest line at
   800 MHz, the fastest at 600 MHz and the slowest at each for the scans.
   At one frequency VRD falls from band to band as the band's capacitance
   falls (at 600 MHz 1.270, 1.242, 1.213 and 1.184 V in bands 0 to 3 at tt,
   at 800 MHz 1.383 to 1.175 V in bands 2 to 7, in that run's first search
   decks), so the bench now finds the highest and lowest band that reach a
   target from a few band ends and searches only those. ``signoff sim`` of
   the dcdl bench at the three corners then ran 10 to 11 decks before its
   scans instead of 31 to 35 and gave the same tmin, tmax, fine step, fine
   cover, seam and overlap figures. The tuning bench no longer measures a
   DAC gain that no row reads, and every command bench's time-out is 100
   minutes. The clean-clone ``.ci/run`` of commit 67a4c73 still took 121.2
   minutes and 883.2 CPU-minutes, where commit 5cdae65's had taken 40.1
   and 299.3 on 22 December with about the same benches, so the machine's
   throughput fell to about a third. The inject bench decides the run's
   end: signoff starts it only when the benches that the specification's
   rows name first (tuning, loop, dcdl, bbpd, counter, bias, logic) free
   their slots, 51 to 60 minutes in, and it then takes about an hour, most
   of it in three decks a FCW of 310 to 470 ns of the injected ring run one
   after another. The same run also failed on the pending row of
   ``ring_start``, because the ring now starts from its operating point at
   tt too (10, 9, 8 and 8 edges in its first four cycles); the row is taken
   off. The tuning, dcdl and counter benches now run at normal priority, so
   that they free their slots sooner, and the inject bench runs both FCWs'
   settled decks at once. Neither change moves a figure (``signoff sim`` of
   the inject bench at tt printed every figure of the 67a4c73 run, in 34.3
   minutes on an otherwise idle machine); the ``.ci/run`` of commits 5e5a933,
   5adc8ea and ace276e (next note) include both.

The CI of commit e7c496c ran past its 120 minutes again
   The CI of the commits up to e7c496c did not finish within its 120
   minutes. In the clean-clone ``.ci/run`` of commit 67a4c73 the two
   benches that no specification row names, ``loop_fcw6`` and ``inject``,
   started only once the other benches freed signoff's slots, 45 to 60
   minutes in, and each then took about an hour: the FCW 6 loop as long as
   the FCW 8 loop, and the inject bench three injected decks a FCW, the
   start deck of 470 ns run only after the two settled decks of 313 ns at
   the free-running word and eight LSB above it, although its first 313 ns
   repeat them. Every settled deck now runs the whole REF schedule with the
   start cases after its settled window, and the cases are read from the
   simulated word nearest T1 = T0, so the bench runs two decks a FCW side by
   side. ``signoff sim`` of the inject bench at tt (commit 17bd90f,
   schematic) printed every row figure of the 67a4c73 run in 16.2 minutes
   beside three loop benches, where the bench before the change had taken
   34.3 minutes alone on an idle machine. The FCW 6 loop now runs beside the FCW 8 loop
   inside the loop bench at tt (``--fcw6-corners tt``), which signoff starts
   first, and row ``lock_fcw6`` reads ``loop.fcw6_locked``. The clean-clone
   ``.ci/run`` of commit 5e5a933 (schematic) took 64.0 minutes and 450.2
   CPU-minutes with every figure of the 67a4c73 run; the loop bench at ff_cold ended
   it at 62.2 minutes, and the inject benches ran from 23 to 61 minutes.
   The two loops at tt now share their first three free-running probes,
   and the inject bench's deck at the second word, which gives only the
   gain, stops after its settled window. The clean-clone ``.ci/run`` of
   commit 5adc8ea (schematic) gave the same figures again in 65.2 minutes and 468.1
   CPU-minutes. The two cuts (three probes of about a CPU-minute each at
   tt, and 157 ns of injected deck a FCW) do not show in those totals,
   which vary more than that from run to run: the loop deck took 46 to 63 s
   a reference cycle in the middle of the 5adc8ea run, against 24 to 37 s
   in ``signoff sim`` of the loop bench alone at the three corners on
   commit e7c496c (schematic). The clean-clone ``.ci/run`` of commit
   ace276e, which changed only documents after 5adc8ea, gave the same
   figures in 60.3 minutes and 424.6 CPU-minutes. All three runs are over
   the plan's 45 minutes and 280 CPU-minutes (``ci_two_cores``).

FCW 6 at ss_hot and ff_cold and FCW 7 at tt missed or only just locked
   Run outside CI (``signoff sim`` of the loop bench at FCW 6 and 7 on
   commit 8c17de8, schematic, at most 48 cycles), FCW 7 at tt locked from
   cycle 14 at 12.70 ps, with the capture 2.82 ns after the CAL decision and
   2.44 ns before edge K. FCW 6 at ss_hot did not lock: T1 - T0 held at +25
   to +27 ps from 380 ns while the DCDL went back and forth between DC 7
   DF 16 and DC 8 DF 0 to 2, the seam gap of ``dcdl_seam_jump`` at that
   corner. FCW 6 at ff_cold went from -147 ps at 120 ns through zero to
   +40 ps at 270 to 300 ns and came back within 15 ps only for the last 7
   cycles, so the
   lock measure's eight cycles read 15.82 ps. The strobe kept its margins
   (edge K 1.11 and 1.35 ns after the capture). The ss_hot miss waits for
   the DCDL's gap; the ff_cold run needs longer than 48 cycles from its
   start; the FCW 8 loop at tt overshoots the same way, to +21 ps at
   270 ns, in the same CI runs.

The FCW 6 loop bench could not load the count bits
   In the clean-clone ``.ci/run`` of commit 833f379 bench ``loop_fcw6``
   stopped before its first deck (``unknown subckt ... tspc_dff_lvt``),
   because its cell list in ``signoff/botlock.toml`` was copied from the loop
   bench before the count bits moved to their own leaf. The list now names
   ``tspc_dff_lvt``, and the bench locked at 4.30 ps at tt (``signoff sim``
   on commit 15515a0 and the ``.ci/run`` of commit a151e0a, schematic).

Logic
-----

A preload mixed with live decisions
   A borrow moved L between the bus writes of a preload, so the loop started
   from a word that was never written. A code write now returns the logic to
   IDLE until the next start command.

The unit bench reported unknown outputs that were known
   Icarus 13's ``$isunknown`` returns 1 for any concatenation wider than 32
   bits. The bench tests for unknowns with a reduction XOR.

ngspice rewrote the wrapper's plusargs
   ``+preload=path`` in a ``.model`` line gave "Expression err", because
   ngspice rewrites ``name=value`` there. The wrapper's plusargs use a colon.

The logic did not run inside ngspice
   ``$fstrobe`` with ``$realtime * 1e-9`` as an argument gave a vvp "SORRY",
   and the logic silently stopped. The time is first assigned to a real
   variable. The loop bench now fails when the ngspice log holds ``FATAL`` or
   when the logic's code log is missing.

The lock flag outlived TRACK by one edge
   After an FCW change while locked, the logic bench found the lock flag
   still high at the first edge in BAND. The lock detector was cleared from
   the registered state, so the clear came one edge after the sequencer had
   left TRACK. It is now cleared from the sequencer's next state.

A stopped ring with a held count went unseen
   Logic bench case ``ring_stops_count_held`` failed: with the extractor's
   count held at K after the ring stopped, no slot read as missing edge K,
   so the logic never restarted the ring. With the capture the slot flop
   stops with the ring, so each REF falling edge reads the same TC, and
   the logic counts a repeated TC as a slot without edge K. The case passes
   (``signoff sim`` of bench ``logic``, 25 of 25 cases, behavioural model).

The cosim smoke deck expected STEP to toggle
   ``make cosim-smoke`` failed with 23 mismatches once STEP became a level
   held high from TRACK's start, because its expected STEP alternated and
   its BBPD stimulus was the live latch. It now drives QC and TC, with TC
   alternating from cycle 7, and checks that a CAL capture read with SLOW or
   FAST moves no DCDL code (passes).

The cosim smoke deck expected EN high from the first cycle
   ``make cosim-smoke`` failed with 19 mismatches, because its expected codes
   predated EN held low until TRACK and the eight ignored cycles. It now runs
   24 cycles, expects EN low through the preload, and places its BBPD, SLOW
   and FAST stimulus after the ignored cycles, where each decision is checked
   (passes; a changed expectation fails it).

The cosim smoke deck expected a whole-LSB start and the mid-code seam
   ``make cosim-smoke`` failed with 9 mismatches on commit 5bbb993, all in L
   from cycle 15, because its codes predated the half-LSB start gear of
   commit 9ada03c, whose dither spreads the first TRACK step over L. The
   DCDL seam rule changed its DC and DF codes as well (27 mismatches). The
   deck now expects the dithered L and a CAL decision at DF 0 that stops
   the four-step stride at the end (passes).

Outputs stayed unknown under a reset held from power-up
   In the Icarus reset test, with the reset pin low from time zero, every
   register read as unknown until the first REF falling edge. The
   flip-flops' asynchronous reset is written as a falling-edge event, and a
   pin that starts low gives none. The test now drives the pin from unknown
   to low, as a real power-up does.

The DCDL seams jumped 80 ps
   The DCDL code borrowed the tuning word's seamless rule, so a carry or a
   borrow re-entered DF at mid-code. That is right only when one coarse step
   is 16 fine steps, and the line's coarse step is 20, 26 and 19 fine steps
   at the FCW 8 presets at tt, ss_hot and ff_cold and 12 to 35 across DC 0
   to 8. In the transistor loop at ss_hot a borrow moved the line by
   -80.7 ps and a carry by +83.3 ps, and T1 - T0 swung from +13 to -27 ps
   (review F17). The four-step stride after each entry into TRACK made the
   jump larger (review F26). A single CAL step past an end of DF now moves
   DC one step and finds DF again by a binary search on the next five CAL
   decisions. TRACK ignores the BBPD during the search, and FAST and SLOW
   still act. A four-step stride stops at the end of DF and ends there.
   DCAL searches DC with DF at 0, so T0 lies in the fine range of the DC it
   finds whenever that range covers a coarse step, and a standby exit keeps
   the single step. The logic bench's DCDL now takes per-code coarse steps
   of 12 to 35 fine steps. Its seam cases fail with the old rule. Run once
   against the logic before the change (commit 5bbb993, ``python3
   benches/logic.py`` on a copy), the crossings landed 3 to 14 fine steps
   from the asked delay, the standby exit with DF at 30 landed 11 steps off
   and then took four-step strides, and ``dcal_late_phase`` ended DCAL
   41.8 ps from T0 at FCW 6, where a 35-step coarse step left T0 outside
   the fine range. The bench's loop kept lock through those jumps (T1 - T0
   within 7.1 ps), so the cases judge where the line lands rather than
   T1 - T0. With the new rule every crossing lands within two fine steps.

The DF search went back and forth across a gap at ss_hot
   In the transistor loop at ss_hot with the search rule (``signoff sim`` of
   the loop bench on commit 1d258d1), the preset DC 4 DF 11 was long, so
   CAL stepped DF down to 0 and searched DF at DC 3. That search ended at
   DF 31 and the next one, at DC 4, at DF 0, because T0 lies between
   D(3, 31) and D(4, 0), where the fine range falls short of the coarse
   step (``dcdl_gapless`` 0.842 at ss_hot). Three searches held the word
   for about 220 of the last 260 ns, T1 - T0 sat at +13 to +15.5 ps with
   the word held, and the run read locked with 14.19 ps over its last eight
   cycles, 0.8 ps inside the row. The rule can only land within two fine
   steps where the fine range covers the coarse step, so it waits for row
   ``dcdl_gapless`` at every corner. Across a gap the line can only
   alternate between the codes on either side of it.


The standby case entered standby with a DCDL update still due
   After the capture and the seam rule were merged, case
   ``standby_exit_df30`` read DF 31 in standby instead of 30. It entered
   standby at the first cycle with DF at 30, and the CAL capture read at that
   falling edge still moved the line. The case now waits for DF 30 just after
   a CAL capture has been applied, so no DCDL update is due when the command
   lands; all 31 cases then pass (``python3 benches/logic.py`` and the
   ``.ci/run`` of commit 833f379).

The logic bench's DCDL took its largest fine step as every step
   With the one-hot tap select the dcdl bench's largest fine step (row
   ``dcdl_step``, 7.08 ps at tt, DF 0 to 1 of the full scan at the lowest
   VRD) grew while the fine range stayed near 156 ps. The bench's uniform
   line took that step for all 31, so its fine range read 219 ps, and with
   the new ``dcdl_low`` ``dcal_late_phase`` ended DCAL 8.8 ps from T0 at
   FCW 6 against 8 ps. The line's step is now its measured fine range over
   31 (5.03, 3.80 and 4.71 ps at tt, ss_hot and ff_cold), and the case
   ends within 3.6 ps.

Phase-domain model
------------------

The figures in these notes come from the model bench (``benches/loop.py
--model``) run by ``signoff sim`` at tt unless a corner is named. Its decks
are transistor decks of the schematic, and every figure it prints for a row
is a model estimate built on them. These runs were made before or while
the DAC's dump diode (commit 3c46c05) went in, and none is from ``.ci/run``.
``python3 doc/plots.py --noise FOLDER``
draws the phase noise by source from a run folder of the bench
(``doc/phase_noise_tt.png``).

The free-running count lost the slowest band
   The first model run at tt stopped at band 0, word 0 (379.8 MHz), because
   its decks counted eight periods within 22 ns, which a ring below about
   400 MHz does not fill. The decks now count within 30 ns, which holds down
   to 330 MHz.

The kicks missed a fifth of the cycle
   The ISF deck spaced its 32 charge kicks by 6 + 1/32 periods of the
   800 MHz target, but the ring at its code ran at 1251.3 ps, so each kick
   moved 0.025 of a cycle instead of 0.031 and the kicks left the phases
   0.27 to 0.49 without a point (scratch deck at band 6, word 551). The kicks
   are now spaced from the period measured at the lock code.

The injected ring still drifted at 150 ns
   In the injected deck at band 6, word 551 (scratch deck), T1 - T0 read
   6.6, 9.1, 10.2 and 12.5 ps in the cycles from 130 to 160 ns, still rising
   after the 80 ns that VR needs. The deck now settles for 200 ns before
   its word step and reads its second window 155 ns after the step, five of
   VR's time constants.

Relock after standby takes 22 cycles (open)
   EN low in standby cuts VR, so at the exit VR recharges from zero through
   the header. Under injection VR follows the header with a lag of 30.9 ns
   (fitted to the injected deck's response to a 4 LSB word step), and
   T1 - T0 moves 18.6 ps a mV of VR. Extrapolated linearly, VR's start
   from zero is worth about 22 ns of T1 - T0, which needs about 7.3 time
   constants to decay within 15 ps. The model counts 22 reference cycles against the specification's
   16, with the codes held and the FTL's first eight slots ignored, and 20
   at ff_cold (25.3 ns, 30.4 ps a mV; run outside ``signoff sim`` with the
   corner's header). Holding
   VR, VRD and VRR near their running level through standby, with the ring
   stopped by its inputs instead of its supply, would remove most of the
   wait. No fix is taken yet.

K_DAC-VCO leaves the DCDL's match at code 0 (open)
   At ff_cold the model bench (run outside ``signoff sim`` with the same
   corner header, 40 minutes) read a ratio of K_DAC-VCO to K_DCDL F^2/FCW of
   2.56 at code 0 of band 4, the 800 MHz band, against 1.41 at the lock code
   and 0.95 at full scale; row k_match allows 0.5 to 2. The DAC's fixed share
   makes K_DAC-VCO rise at the bottom of a band, as review D6 found, while
   the DCDL's fine step follows VRD only weakly. At tt the same ratio read
   1.51 at code 0. No fix is taken yet.
