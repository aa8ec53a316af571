Design notes
============

Each entry is a failure met while building the design, with its cause and the fix taken.

Counter and co-simulation
-------------------------

Counter bench read nothing
   The first bench waited for done inside a fork with ``disable fork``, and Icarus returned from the
   reading with no time recorded, so every reading seemed to pass with a count of 0. The done edge
   is now recorded by its own process, and each reading waits for its whole window.

Unknown-output check counted known outputs
   ``$isunknown`` on the concatenated outputs returned true in Icarus while every bit was 0 or 1.
   The bench now tests the reduction XOR of the outputs against ``1'bx``. A copy of the counter
   with its count reset removed gives 34 unknown outputs, so the check still catches a missing
   reset.

Counter outputs in reverse order under d_cosim
   d_cosim gives its first port the top bit of the Verilog vector, so the first wrapper saw the
   divided clock on the reference input. The wrapper now lists both vectors MSB first, in the
   order of the deck's ports.

Counter through the stock flow
   The counter went through the stock OpenROAD flow on sky130hd (slow and fast Liberty, both
   clocks at 50 MHz, 5% derate) and met timing and routing on its first run: 13.61 ns of setup
   slack at the slow corner, 0.11 ns of hold slack at the fast corner on the removal check of the
   divided-clock reset, no routing or antenna violation (counter_flow, 269 cells with 60 registers
   in a 7,370 um2 core). The same layout timed one corner at a time in OpenSTA gave 0.12 ns of
   hold slack. The flow takes 150 to 190 s of wall time on 2 cores, mostly in routing.

Tie cells beside the reset synchronisers
   The flow places two conb_1 tie cells, and conb_1 beside some cells breaks the kit's npc.2 rule.
   A one-site padding on conb_1 before each legalisation keeps filler on both sides.

Flow reports without corners
   The flow's metrics file holds neither slack nor power by corner, and its total power is the
   last corner's only. counter_flow reads the corner-labelled paths and power sections of the
   final report instead. On a clean route the DRC and antenna report files are empty, as a
   report never written would be, so the counts come from the route log, which must hold them.

VCO and tank
------------

Tank level higher than planned
   nfet_01v8 needs about 0.8 V of VGS at the pair's current density, so the tank rests near
   0.85 V and sits at 0.66 to 0.78 V while oscillating, not at 0.55 V. This level is taken as the
   design level for the varactors, the injection pair and the detector.

Band too high on the first try
   The 360 fF parasitic budget put code 0 at 2.96 GHz, because the real parasitics are much
   smaller. The parasitic term of sizing/size_vco.py was calibrated from the tuning runs, to 190 fF,
   then 130 fF after the pair was narrowed, then 125 fF with the real tank loads.

Trough on ground with a 3.5 mA tail
   With the planned tail the tank swung 1.3 to 1.5 V differential and each trough reached 0.01 V.
   The pair was narrowed from W 100 to 40 and the tail cut to 2.5 mA, which raised the trough to
   0.07 to 0.12 V. The 0.1 V target is still missed at ff_cold (0.070 V at code 0). A 2.2 mA tail
   gave 0.081 V and cost 15% of the ss_hot amplitude, so 2.5 mA was kept.

Wider corner spread than planned
   MIM is about 80% of the tank at code 0, so cap-high moves the band by about -5%, not +-3%. The
   typical band was placed at 2.24 to 2.66 GHz so that both extreme corners keep about 28 MHz of
   margin at their band edges.

Bank bias gates starved by body effect
   The first vdd/2 bias fed each off bank node from one shared divider through a PMOS gate and
   24 kohm, with the gates' n-well on vdd. With 0.9 V of source-to-well bias the gates were nearly
   off, and a step from code 7 to 0 took 140 ns at tt. With the well on the divider it took 95 ns
   at tt and 124 ns at ss_hot, and at ss_cold the nodes stayed clamped on their junctions for over
   190 ns. Each bank node now has its own 48/48 kohm divider, and the step settles in 17 to 32 ns
   at the locked corners.

Top edge after the bank and detector changes
   The dividers' larger off-junction capacitance and the detector's trough followers lowered the
   top of the band at ss_cold from 2.5257 to 2.5093 GHz, and at the fast crossing with high
   passives to 2.5042 GHz, 0.7 MHz from its limit. The parasitic term of sizing/size_vco.py was
   raised from 125 to 134 fF, which narrows the fixed MIM from 717 to 708 fF.

Low varactor Q
   cap_var_lvt at l = 0.5 has a Q of about 4 in its C-V step. At l = 0.25 it is 9 or more.

Varactor sweep script
   wrdata of vectors built across ngspice plots fails with "different lengths". The sizing script
   echoes each point and parses the output instead.

Noise analysis saved nothing
   A .save line in the deck stops .noise from keeping its output ("no data saved for Noise
   analysis"). The saves moved into the control block, with ``delete all`` before the noise runs.

Wrong noise plot read
   A one-point .noise makes no integrated plot, so the densities of the second run are in noise2,
   not noise3. The bench names the plot it reads.

Varactor loss makes no noise
   The kit's varactor series resistance is noiseless in .noise. The tank-loss noise is therefore
   the inductor's noise divided by its share of the tank loss, which the AC run gives (0.89 to
   0.94).

Tuning bench too slow with the real loads
   The clock inputs doubled the CPU time of the tuning bench. Its transients were cut from 24 to
   20 ns, and the frequency over 10 to 20 ns agrees with 12 to 24 ns within 0.05 MHz.

Band too narrow for the crossed corners and the drawn core
   The first cut's band (2.2456 to 2.6562 GHz at tt) missed band_low at ss 1.62 V -40 C with low
   passives (2.4051 GHz) and kept 13 MHz at ff 1.98 V -40 C with high passives. sizing/size_vco.py
   now places 2.44 GHz +-11% at tt and sizes the varactor at ss_cold, code 7, with that corner's
   tank level and swing, for 1.3 cap-high LSBs and 10 MHz of overlap. The varactor went from 54 to
   63 units a side, the LSB from 43.1 to 53.1 fF and the switches from W 30, 50, 100 to W 40, 70,
   140. On the schematic the worst figures were band_low 2.3224 GHz at the slow crossing, band_high
   2.5719 GHz at the fast one and 15.5 MHz of overlap at ss_cold (tuning, schematic, one run each).

Bank step smaller than its MIMs
   An off switch's junctions stay in series with its MIMs, so a bit stepped by only 0.869 of its
   two MIMs in series, and the bottom of the band landed 25 MHz high (2.2456 against 2.22 GHz at
   tt). The script sizes the MIMs and switches through that share and counts the rest as
   capacitance at code 0. The new band landed at 2.1663 to 2.7105 GHz against 2.172 to 2.708 GHz.

lo_top out of lock at ss_hot after the widening
   lo_top's code 4 at vctrl vdd/2 fell to 2.2877 GHz at ss_hot on the schematic, 91.5 MHz from the
   buffer, and the function row read 0. lo_top now runs code 3, the centre of the band at tt.

Bias filter
-----------

Mirror flicker noise reached the tail
   pbias_vco had only a 1.8 pF MIM against the diode's 1/gm, a pole near 60 MHz, so the flicker
   noise of the ibias mirror reached the VCO tail multiplied 625 times in power. pbias_vco is now
   filtered by 800 kohm of res_high_po and a 2 pF MIM, a pole at 100 kHz. In the phase_noise run
   at tt the flicker noise of the tail's current at 1 MHz fell from 16 to 1.1 nV/rtHz at the centre
   tap, and the flicker corner of those devices from 4.1 MHz to 21 kHz.

Filter held the tail off after the supply ramp
   With its MIM on vdd, the filtered node starts at vdd and would settle with the filter's 1.6 us
   time constant, far beyond the 500 ns start-up row. An NMOS switch across the resistor is held
   on by a start node that its MIM couples to vdd, and turns off as a 500 kohm resistor discharges
   the node over about a microsecond. The switch can discharge the filter only with the diode's
   100 uA, so the MIM was kept at 2 pF (about 25 ns) rather than a larger one with less resistor
   noise. lo_top at tt starts in 59.5 ns.

Bypass switch upset the operating point
   With an nfet_01v8 switch, the operating point of some runs printed "out of range for cosh" from
   the kit varactor's behavioural source and fell back on gmin stepping, which voids a deck run.
   Which run did so changed with the switch's orientation (the phase_noise deck at ss_hot one way,
   the lo_top transient at tt the other). An LVT switch keeps its drive with its source at the
   diode's 0.5 V level, and with it the lo_top run at tt and the phase_noise deck at the four
   corners solve their operating points directly.

Flicker corner over every device at the centre tap
   Once the mirror was filtered, the pair's own flicker noise at the centre tap stayed above the
   whole white noise there up to 100 MHz, so a corner taken over every device read above 100 MHz.
   The pair's noise shows at the centre tap but does not flow in the tail's current, which is
   what the estimate's flicker term stands for. The corner is therefore taken over the tail and
   the bias chain that sets its current, from the same .noise run.

Injection-locked buffer
-----------------------

Comment after a device
   A ``*`` comment after a device line gives "unknown parameter" in ngspice. Size comments and the
   estimated wire load marker go on their own line above the device.

Repeated last time point
   wrdata writes the final time point twice, which the measurement code refuses as time that does
   not increase. The band-edge bench drops repeated points before measuring.

Weak enable switch
   The first buf_en switch (W 200) dropped 0.55 V, because its source sits only about 0.3 V above
   the tank level and has little gate drive. It is now sized at ss_cold from the tables, W 1370 for
   a 0.3 V drop.

Free-running frequency off centre
   The buffer first ran free at 2.05 GHz with too much trim, and later 1% low after the pair grew.
   The parasitic term of sizing/size_buffer.py was recalibrated against f_free_ghz to 180 fF.

Pulling too high
   With injection devices of W 20, sized on 1.6 mS, the VCO moved 1.5 MHz at the high edge on the
   load step at tt. The cause is the injection devices' gate-drain capacitance, multiplied by the
   buffer's swing. The devices are now sized on the fundamental current from the VCO's swing (W 10),
   and 3 fF MIMs from each VCO node to the same-side buffer node cancel the coupling. Pulling is now
   0.26 MHz at tt and 0.46 MHz at ss_hot, inside the 1 MHz row but above the 0.3 MHz budget.

Slow settling after enable
   When the enable switch closes, the tail drain's step kicks pbias_buf through the tail's
   gate-drain capacitance. pbias_buf dips 93 mV and recovers with a time constant of about 10 ns,
   which left a 50 to 80 kHz frequency error in a window that started at enable. The 200-cycle
   window now starts 40 ns after enable. A stiffer pbias_buf diode would remove the dip.

Enable inverter at the top supply
   The device-voltage check reads 1.9819 V at ff_cold across the buf_en inverter, whose output
   rings 2 mV below vss at 2 f0 through the 1370 um enable switch's gate, against a 1.98 V limit
   equal to the top supply. Three attempts were run with bank_bias at ff_cold. A 5 kohm resistor
   and a 1 pF MIM between the inverter and the switch's gate read 1.9800 V once the filtered gate
   had settled (40 to 50 ns after the VCO's start), but the slower enable left the buffer 112 kHz
   off the VCO over its 200-cycle window at the high band edge at ss_hot, against the 100 kHz row.
   A 10 kohm filter read 1.9801 V and was slower still. An inverter NMOS ten times wider with a
   2 pF MIM on the gate, which keeps the enable fast, read 1.9804 V. None was kept, and the row
   stays open with 1.9819 V. No device driven from the rails can meet a limit equal to the supply
   once any ripple reaches its output. On the extracted core it reads 1.9865 V at ff_cold, on the same
   PMOS.

Uneven search staircase
   The frequency against vctrl is flat and slightly non-monotonic at low vctrl, where the varactor
   runs out, and the first band-edge search rejected it. The search now interpolates only within
   the step that brackets its target.

Band-edge bench over its CPU budget
   With the whole divider on the clock input the bench took 425 s a corner. The later stages don't
   load the tank, so the clock input there is loaded by the first divider stage only, about 150 s a
   corner.

Test path
---------

Replica on the tank level
   nfet_01v8_lvt needs a VGS of 0.51 V at tt and 0.64 V at ss_cold at the detector's current
   density. On the oscillating tank level that left pd_ref near 0.04 V at tt and below zero at
   ss_cold, with its sink in triode. The follower gates are now AC coupled (200 fF MIM) and biased,
   with the replica gates, at 0.7 vdd from a res_high_po divider, so pd_ref stays at 0.32 V or more.
   The replica then reads the bias instead of the centre tap, and vco_ct is not used in lo_pkdet.

Clock input with nfet_01v8 at ss_cold
   At the trip point both devices of the input inverter sat near threshold, so the stage had no
   gain and the divider did not count. The input inverter now has an LVT NMOS.

Clock input with its wire load
   With 10 fF of estimated wire load the first stage failed at 3.3 GHz at ss_cold. A larger driver
   made it worse, because it loads the input inverter. The input inverter was doubled instead.

Pad pass gates too small
   At W 2 the pad lagged pd_out by 70 mV at tt. At W 8 and 16 a 0.8 V level at ss_cold sat between
   both thresholds and lagged 20 mV. The gates are now an LVT NMOS of W 16 with a PMOS of W 32.

Slow pd_out settling
   With a 10 uA sink, pd_out settles on the hold and pad capacitance with a time constant of
   n U_T C / I, 25 to 30 ns, and was 40 mV short at the first reading. The sink is now 20 uA, and the
   replica is one unit in three, so that its sink is 60 uA instead of 180 uA.

Bias step at start-up
   The tank level falls from 0.80 V at rest to 0.63 V once it oscillates. Through the coupling
   capacitors this pulled the gate bias down 30 mV, which recovered with a 52 ns time constant. A
   stiffer divider (121 kohm), 0.5 pF of decoupling and 50 kohm gate resistors fixed it.

Weak-inversion followers
   Six units a side at 7.5 uA/um widened the corner spread of the reading (0.84 cold against 0.90
   hot), so the detector went back to three units.

Detector spread against its budget
   The reading is 7.6% high at ss_hot and 6.4% low at ff_cold, inside the 10% row but outside the
   5% budget. Most of it is the tank's common-mode second harmonic, which puts each node's peak
   0.93 to 0.99 of half the differential swing above its mean, and a single-ended peak follower
   can't see it. The rest is a temperature term that reads low at the cold corners. Detecting
   peak and trough would cancel the first part and has not been tried.

Peak-detector bench too slow
   With the whole divider and a 5 ps step the bench took 316 s at tt. The mux's div_in is now a
   CMOS clock through 100 ohm and the step 10 ps, which gave the same error (4.470 against 4.468
   percent in that version of the cells).

Common-mode second harmonic in the peak follower
   A single-ended follower holds the higher tank node's peak, which sits 0.93 to 0.99 of half the
   differential swing above its mean, because the common mode dips at each peak. The reading
   spanned +7.6% at ss_hot to -6.4% at ff_cold. lo_pkdet now also holds the trough through PMOS
   followers and reads peak minus trough, where that term cancels. G_pd is 1.56.

Replica exact at one swing only
   With each replica at its followers' peak density, the reading's gain was 1.94 at code 0 and
   2.05 at code 7 at tt, because a follower's offset grows with the log of the swing. Both replicas
   now run at about a third of the computed peak density, where the reading is proportional to the
   swing to first order. Over both codes and the four corners the gain spans 1.549 to 1.576.

Drain voltage moving the follower offset
   At l=0.15 a PMOS follower's VGS moved by 0.12 V/V with its drain voltage and an NMOS follower's
   by 63 mV/V, so the detector's small-signal gain fell to 0.73 against 0.97. The trough followers
   are now l=0.18 with their drains on pd_ref, one VGS below their sources, and the NMOS followers
   and replica are l=0.25.

Slow recovery of the gate bias, and pd_ref headroom
   Fed through 12 kohm with 1 pF of decoupling, the peak gate bias recovered from the start-up
   step of the tank level with a 30 ns time constant, and the reading drifted 0.2% between windows.
   The peak gates are now biased at vdd through their 50 kohm resistors. This also raised pd_ref at
   ss_cold, where its sink had left saturation and code 0 read -6.7%.

Levels slow on the pad
   A follower pulls the discharged pad up quickly but approaches its level with a time constant of
   about 14 ns. Read 25 ns after its select, pd_ref was 40 mV low. The bench now reads every level
   80 to 90 ns after its select, and the two code-0 readings agree within 0.03 point.

Detector gates at ss_cold
   pd_out sits at 1.0 to 1.1 V at ss_cold, where a pfet_01v8 pass gate barely conducts from 1.62 V.
   The pad lagged pd_out by 60 mV, and code 7 read -11%. The detector gates in lo_testmux are now
   pfet_01v8_lvt at l=0.35 beside the LVT NMOS.

Detector time step and amplitude reading
   A 20 ps step moved the error by 0.13 and 0.09 points against 10 ps at tt, within a tenth of the
   margin, so the bench runs at 20 ps (150 CPU-s at tt). Plain 20 ps samples read the tank
   amplitude 1% low, so each cycle's extremes are now placed by a parabola.

Whole-circuit bench in one ngspice process
   The start-up noise is sized from a .noise run at the full-supply operating point, and the
   counter runs through d_cosim. Icarus's libvvp runs once a process, so a second analysis in the
   same ngspice run found the counter dead ("This VVP simulation has already run"). lo_top is
   therefore a command bench that runs the .noise deck and the transient deck as two ngspice runs,
   and it fails if the log shows the co-simulation did not start.

Whole-circuit bench too slow
   The first lo_top transient ran 1.3 us with noise held every 10 ps for 200 ns and a 5 ps step,
   about 2 ps a point and over 20 minutes at tt. The noise now spans 40 ns at 20 ps, the step is
   12 ps at most, and the timeline is 620 ns (enable at 150 ns, pad at 300 ns, counter from
   310 ns), about 6.5 minutes at tt.

Enable step averaged over the whole run
   The first lo_top post script took the VCO frequency before enable from every edge after 100 ns
   to the end of the run, so the step at buffer enable came out near zero. frequency() now takes a
   stop time, and the step compares 100 to 145 ns with 200 to 300 ns.

Power-down and device voltages
------------------------------

Whole-macro operating point at code 7
   The first device-voltage runs put the whole lo_top in each static run. At code 7 at ff_cold
   the operating point failed (gmin and source stepping, then a transient operating point that ran
   for minutes), because a TSPC stage with a still clock has floating dynamic nodes. The static,
   code-step and enable runs now use the oscillator with its tank loads, and the divider and the
   test mux are covered by a whole-macro power-down cycle that starts from power-down, where every
   divider node is clamped and the operating point is plain.

Power-down leakage at the leakiest corner
   With lo_en low the macro drew 7.1 uA at ff, 1.98 V, 85 C with low passives (0.02 uA at
   ff_cold). An operating point listing every device's current showed the clock inputs' headers
   (2.15 uA each), the pad driver's last stage (1.4 uA), the bank-divider header and the ibias
   switch (0.3 uA each). A pfet_01v8 of l=0.15 leaks 52 nA per um there, one of l=0.25 2.6 pA and a
   pfet_01v8_hvt of l=0.15 66 pA. The clock-input header is now high-threshold, and the bank
   header, the ibias switch and the pad driver's last stage are l=0.25.

Clock-input header too narrow
   The first header (w=60) dropped 160 mV at 2 mA at ss_cold in an operating point, where the
   comment had planned 30 mV. It is sized by sizing/size_power_down.py for 50 mV.

Middle nodes of PMOS stacks beyond the rails
   In the bypass gate the middle node of the two PMOS floated at vdd when the upper device turned
   off at power-down, and its gate's edge lifted it to 2.24 V at ff_cold. In the bias_on gate the
   middle node was taken 0.13 V below vss at wake in the same way. The bias_on stack is now ordered
   so that the edge arrives while the middle node is tied to the other side, and the bypass gate
   became a NAND and an inverter for its operating point (below). The test mux's select stacks got
   keepers on their middle nodes.

Clamp on the clock input's gate
   At power-down the clamp pulled the clock input's AC-coupled gate to vss while the tank still
   rang, so the gate went 0.39 V below vss with the clamp's gate at vdd. The clamp now sits on amp,
   and the gate follows through the feedback resistor after the tank has rung down.

lo_top shortened to 370 ns, not 310 ns
   The counter's gate opens two reference cycles after cnt_start and closes four cycles later,
   and done comes back through two synchronisers and a divided-clock edge, about 270 ns in all.
   The divider runs only once the VCO has started (about 60 to 75 ns), and the divided-clock
   domain leaves reset two divided-clock edges later, so cnt_start at 90 ns and a reading at 365 ns
   is the shortest plan that counts a whole gate. lo_top took 244 s at tt, against about 390 s.

Detector below vdd not kept
   The peak gates were first biased at 0.78 vdd from a divider that falls in power-down, with
   shunt MIMs cutting their swing to 0.44 of the tank's so that pd_ref stayed above 0.25 V at
   ss_cold (G_pd 0.65). pd_error met its row at every corner (4.6% worst), but the signal
   pd_out - pd_ref was 2.4 times smaller for the same swing, and pd_error_mismatch at ss_hot read
   10.7% in sample 8 of 10. The threshold draws of each device in those samples, read from an
   operating point with the mismatch models, put most of the spread on the PMOS side: 5.9 mV rms
   from the trough followers and 5.6 mV from the PMOS replica, then about 3 mV from the trough
   pull-up mirror and under 3 mV from each NMOS group, against 205 mV of signal at code 7.
   Drawing each group as more units of its width brought ss_hot to 6.8% worst of nine samples but
   cut the gain at the fast corner (pd_error 9.9% at ff_cold, 6.3% at tt), since the followers'
   gate capacitance grows by about 0.4 fF/um from ss_cold to ff_cold and wider followers make up
   more of the gate node, and the first ff_cold sample read 13.4%. With the tank's load held,
   follower area trades mismatch against the gain's spread over corners. The detector is back at
   its landed design, whose gates ride above vdd (see the device-voltage row); a gate swing that
   holds over corners, for example a coupling capacitance that tracks the followers', is the
   next step.

Operating point lost in the logic
   With the ready timer driving the bypass through a chain of gates, Newton from zero no longer
   found the operating point of the deck benches: at tt the kit varactor's behavioural source
   printed "out of range for cosh" in its first iterations, and at ff, 1.98 V, -40 C with high
   passives during gmin stepping, and signoff counts those lines as failed runs. Removing the
   bypass or tying ready high let Newton converge at once. Source stepping still printed the
   error at tt. gmin stepping, which every operating point at ff_cold needed before this work too,
   pulls the logic's nodes low, and a NOR bypass gate with low inputs turned the bypass on: the
   bypass is now a NAND and an inverter, off with its inputs low. Every deck that starts from a
   running operating point also gives a .nodeset of the bias and enable logic as it runs
   (benches/running_state.sp). The planted layout fault then still failed to solve at ss_cold, which
   voided its check: the cause was the ibias switch, which starts open in Newton's first iterate,
   so the benches' 100 uA source drove the pin to about 100 V through its 1 Mohm. With the pin,
   lo_en and the mirror in the nodeset, the faulted deck and the tuning deck at tt, ss_hot and
   ff_cold solve their sixteen operating points directly, with no error.

Wake runs slowed by their noise source
   The wake runs inject seeded noise into the tank from the arrival on, as lo_top does from the
   supply ramp. Every PWL sample is a breakpoint after which ngspice cuts its step to a tenth of
   the spacing, so samples 20 ps apart over 150 ns doubled the run. They are now 50 ps apart (a
   10 GHz band). KLU was tried on the same run and saved 10%, and was not taken.

CI over its CPU budget
   The clean-clone CI run of c3a5112 took 2914 s on 8 cores and 17,293 CPU-s (user and system),
   against 30 minutes and 12,500 CPU-s. A 20 ns tuning transient at tt takes 12.2 s, against 6.2 s
   before this work, with the same number of time points and Newton iterations: the matrix load
   time doubled with the transistor count of the benches' circuit (60 to 114), of which the
   power-down and ready logic in lo_bias adds 27 and lo_core 9. The wake runs (about 440 s a
   corner) and the whole-macro device-voltage runs (about 340 s) came on top, against lo_top's
   saving (620 to 370 ns). Not yet tried: device bypass (.option bypass, 13% on one run) and a
   detector and test-mux bench with shorter settling windows.

Measurements
------------

Peak-based output power
   pout was half the peak-to-peak output swing, which a buffer running free at another frequency
   shows too. pout is now the fundamental at the VCO's frequency over 200 whole VCO cycles,
   integrated exactly over the straight lines between ngspice's points, so uneven time points
   need no resampling. When locked it reads 0.13 dB below the old figure at tt.

Time step slows the VCO
   The trapezoidal rule runs an LC oscillator slow by about (omega h)^2 / 12, 0.27% at 12 ps and
   0.03% at 4 ps. Halving the 4 ps step of tuning and band_edges at tt moved the band edges by 0.5
   and 0.8 MHz, the overlap by 0.03 MHz, the lock error by under 0.7 kHz and pulling by under
   1.3 kHz, each under a tenth of its margin. lo_top stays at 12 ps. Halving it raised f_vco_ghz by
   3.9 MHz and moved the buffer error by 5.5 kHz, and no row rests on its absolute frequency.

Enable step from uneven time steps
   lo_top's enable step (-0.03 MHz) compared a window where ngspice averaged a 9.4 ps step with
   one where it averaged 10.5 ps. band_edges now measures the step from 12 to 19.9 ns against the
   200 locked cycles, where every step is 4 ps, and fails if any step in either window differs.
   At tt it reads +1.05 MHz (low edge) and +0.68 MHz (high edge); halving the step moved it by
   2 kHz or less.

VCO still settling before enable
   With enable at 10 ns the VCO had run only a few nanoseconds since its kick. Enable is now at
   20 ns and the lock runs last 186 ns. At ss_hot the frequency still rises about 0.07 MHz across
   the window before enable, so the step there is uncertain by about that much.

Buffer free-running below the band
   At code 7 with vctrl at vdd - 0.2 V the buffer does not lock at tt, ss_cold or ss_hot. It runs
   at 2.354, 2.371 and 2.430 GHz against a VCO at 2.241, 2.149 and 2.150 GHz, and its output at the
   VCO frequency is -5.4, -10.8 and -12.4 dBm. At code 0 with vctrl at 0.2 V it locks at every
   corner. buf_en stays low while a coarse search runs outside the band.

Settling read against a drifting final value
   With the starved bank gates at ss_cold the frequency still drifted 0.6 MHz in the last 20 ns,
   and the settling measurement reported 136 ns against that moving value. It now fails when the
   8-cycle frequencies in its final span differ by more than a fifth of the tolerance.

Repeated last row differing in its last digit
   ngspice wrote its final time point twice with values that differed in the ninth digit, and
   band_edges stopped with "time does not increase" at a crossed corner. The reader now drops a
   repeated last time point whose values agree to 1e-7 of the signal range.

Whole-circuit operating point in the noise run
   lo_top's noise run solved the whole circuit's operating point at full supply, and it diverged
   in the TSPC chain, whose dynamic nodes have no DC path. At ff_cold it converged only through
   true gmin stepping, and after the bank-bias change not at all. A 10 Gohm shunt on every node
   fixed it but loaded the varactor model's internal nodes and moved band_low at the slow
   crossing by 92 MHz, so it was withdrawn. The noise run now holds the oscillator with its bias
   and tank loads but not the divider chain. It had also taken its operating point with ibias at
   0, since the stimulus ramps ibias from 0, and now feeds ibias as DC.

lo_top outside the band at a crossed corner
   lo_top runs code 4 with vctrl at vdd/2, which at ff with high passives, 1.98 V and 85 C lands at
   2.2549 GHz, 125 MHz below the band. The buffer runs free at 2.480 GHz there and does not lock,
   while band_edges locks at both band edges at that corner. The bench's fixed operating point
   misses, not the buffer.

Layout and extraction
---------------------

Varactors written with vm
   LVS found no match for the varactors' vm property, since Magic writes each unit as its own
   device. The schematic now multiplies them with m. This lowers the band by 0.17 to 0.23% at tt
   (tuning, schematic), because the kit's varactor holds two 0.15 fF capacitors to the substrate
   that vm does not scale and m does, as a drawn array of units does.

Every finger an instance
   Magic's netlist of lo_core lists every finger, dummy and varactor unit as its own device, 1,239
   elements with its capacitors in the final drawing. The merge in layout/merge.py joins parallel
   fingers and units back into the schematic's devices under their schematic names, so that probes
   and the noise contributors of the tail keep their names, drops dummies whose terminals all sit
   on one net, and keeps every capacitor, 161 elements in all. With it, one lo_top run at tt on the extracted core took 377 s (signoff
   sim, one core), against 381 s on the schematic in the last CI run.

Extraction refused before the merge
   With the extracted key on the merged netlist, ``signoff extract`` stopped because that file did
   not exist yet, and the merge needs the extraction first. make runs the extraction with the
   configuration's merged variable emptied.

Band top lost to the bank nodes
   The first extraction moved the band at tt from 2.2456 to 2.6562 GHz on the schematic to 2.2128
   to 2.5299 GHz, the top four times as far as the bottom. At code 0 each off bank MIM is in series
   with its node's capacitance, and the dummies at the ends of the switch rows shared the bank
   nodes' diffusion with gate, drain and source on the node. The schematic's junction perimeters
   also leave out the gate edges, which the kit's models (permod 1) count, so the drawn switches
   carry more sidewall than the schematic said. Each dummy now has its own diffusion with all its
   terminals on the row's supply, and the bank tracks are narrower, which took 2 to 7 fF off each
   bank node. Each tank node keeps about 62 fF, about 19 fF of it the varactor n-wells to the
   substrate by an estimate from the kit's extraction rules.

Band widened and placed on the extracted core
   On the extracted core with the widened band (varactor 63 units a side, bank LSB 53 fF) and the
   old fixed MIM, the band was 2.0484 to 2.4587 GHz at ss_cold, below the 2.5185 GHz the high edge
   needs. The fixed MIMs went from 12.65 to 12.09 um, which gave 2.0941 to 2.5389 GHz at ss_cold,
   2.2731 to 2.7898 GHz at ff_cold, 2.5340 GHz at the top of ff 1.98 V -40 C high passives and
   2.3280 GHz at the bottom of ss 1.62 V -40 C low passives (tuning, extracted, one run each).

Pull-downs in the tank row
   Moving the bank pull-downs into the top row widened it by 12 um, pushed the vss and vdd columns
   together and shorted them in LVS. The pull-downs keep their own row, above the dividers.

Device on the substrate alone
   After the vss column was shortened, ``signoff run`` reported a device joined to vss only
   through the substrate, which ``signoff extract`` had passed. The vss column reaches that row
   again.

Notches in the divider heads
   A 0.23 um met1 strip inside a 0.26 um via pad left 15 nm notches (met1.2 in Magic, m1.2 in
   KLayout). The strip is now as wide as the pad.

Magic's licon.16 on the varactors
   Magic's full rules flag every varactor's gate area as an uncontacted tap, with tap contacts on
   both sides of each unit and its gate contacted off the tap. Magic's own varactor cell read back
   from GDS gives the same, and the kit's KLayout deck is clean. It stays on the pending list as a
   fault of the tool.

Buffer free-running lower on the extracted core
   The drawn buffer nodes carry 73 to 77 fF of wiring against the 15 fF that the schematic had
   estimated, and the buffer's free-running frequency fell from 2.414 to 2.350 GHz at ss_cold and
   from 2.457 to 2.390 GHz at ss_hot (band_edges, extracted, one run each). The buffer still locks
   at both band edges at every locked and crossed corner, and the lock error at ss_hot rose from 26
   to 43 kHz against the 100 kHz row. The 23 fF trim MIM is smaller than the shift, so centring the
   buffer again needs a smaller L_buf or lighter output wiring, and is left for a later revision.

Wiring capacitor read as a device
   The first extracted bank_bias run named the largest voltage across cw74, an extracted wiring
   capacitor from buf_en_b to vdd, since the device-voltage check took every element of lo_core.
   It now leaves out plain capacitors, and names the inverter's PMOS on the same two nodes with the
   same 1.9865 V.

Code step read a beat
   On the extracted core at ff_cold, bank_bias's code step from 7 to 0 stopped with the frequency
   still drifting 0.21 MHz in its final span. Code 0 at vctrl 0.2 V runs at 2.79 GHz, far above the
   band, where the enabled buffer runs free and its 280 MHz beat pulled the VCO by about 0.1 MHz.
   The step now runs with the buffer off, as a coarse search does, and settles in 24.2 ns.

Detector bench slow at ff_cold
   peak_detector took 280 s a run at ff_cold against 135 s at tt, with 9.9 Newton iterations a time
   point against 5.0. The two switching divider stages on the clock inputs doubled them. Each is
   now a 7 fF capacitor, the charge that the stage's clock input takes on an edge at tt. At ff_cold
   on the extracted core the error read 0.760% with the stages and 0.726% with the capacitors, and
   the run took 2.5 minutes instead of 5.5.

Tank model
----------

The model (model/lo_vco.va) is compared with the transistor VCO by vco_model at five vctrl points
for codes 0 and 7. The five attempts below ran at the four corners on the extracted core; the
figure is the row's worst error in the order tt, ss_cold, ss_hot, ff_cold.

Tank model short of swing
   The first model drove the tank through a tanh law of slope gm/2 limited to half the tail
   current, with the fixed capacitance from the tank's small-signal AC fit. It swung 0.63 V against
   the transistor VCO's 0.99 V at tt, code 0, and read 0.63% high at the low end of the curve. The
   pair's sources are grounded and its tail is decoupled by 2 pF, so the pair draws its current in
   pulses whose fundamental is near the tail current, not 2 I / pi. With the limit set per code to
   the level runs' amplitude the error was 0.29, 0.48, 0.39 and 1.01%, the model low in the steep
   middle of code 0.

Fixed capacitance in oscillation
   The transistor tank's fundamental current was split into its inductor, varactor and pair
   currents at code 0, at tt and ff_cold. The fixed capacitance in oscillation is 3 to 5.5 fF below
   the small-signal AC value, the AC fit's inductance was 0.27% above the inductor's 4.000 nH, and
   the pair's channel current has a quadrature part of +3 to +9 fF at tt and -4 fF at ff_cold. The
   bench now reads the inductor from its own AC run and takes the fixed capacitance from a sine
   drive of the core without its inductor at each code's oscillating level and swing (811.3 fF
   against 811.7 fF from the split at tt, code 0). The error was then 0.47, 0.88, 0.59 and 0.63%,
   U-shaped over vctrl, since the quadrature part was missing from the model and varies with vctrl.

Pair current from the common-mode swing
   The pair's DC law driven by the transistor waveforms gives the same quadrature part, and none
   once the common-mode swing is removed, so it comes from the common-mode second harmonic on the
   pair's gates and drains (about 56 mV at tt, code 0). The model's pair is now two devices with a
   drain-current law fitted to a DC sweep of the pair device, fed by a tail current through a
   centre tap with its own capacitance, and each node has its capacitance and loss to ground from
   a common-mode AC run. With an ideal centre tap at its oscillating level the model could not
   start from rest and was bistable near the measured swing, so the tail is a current source and
   each model run starts at the measured swing. The tail current and the law's threshold are set
   per code to give the level runs' amplitude and level, never from a frequency. The error was
   0.38, 0.22, 0.24 and 0.52%.

Varactor loss damps the common mode
   The varactor's series resistance is 2 to 8 ohm away from its C-V step and 17 to 33 ohm at it.
   At the step it loads each node by about 1.7 mS in common mode at 2 f0, which the common-mode AC
   run at vctrl 0.2 V, far from the step, does not see. Each varactor is now its charge law,
   fitted to the intrinsic capacitance, behind a series-resistance law from the same AC run. The
   error is 0.20, 0.12, 0.10 and 0.34%, worst at code 0 in the steep middle of the curve with the
   model low (vco_model, one run a corner, commit 6209355 of the model's branch).

Unknown model parameters ignored
   ngspice ignores a model parameter that the compiled model lacks and only warns, and a run
   against a stale OSDI gave errors near 2%. The bench now fails on that warning. signoff's
   ``[spice] osdi`` reaches only its own decks, not a command bench's ngspice, so vco_model loads
   build/model/lo_vco.osdi by its path, which ``make model`` builds.

Model time step and run time
   Halving the transistor runs' 4 ps step at tt moved their frequency by 0.024% at code 0 and
   0.019% at code 7, under the 0.05% that a tenth of the row's margin allows, and the bench fails
   if the halving moves it more. The model runs at 2 ps. The bench takes 138 to 151 CPU-s a corner.

Datasheet runs
--------------

Buffer lock over the whole tuned range
   ``make lock-range`` stepped codes 0 to 7 at six vctrl points at the four locked corners and
   judged each point as the lock_error row does (buffer enabled, then 200 VCO cycles from 40 ns
   later, within 100 kHz). The band lies inside an unbroken locked span at every corner: tt 2.257
   to 2.599 GHz, ss_cold 2.196 to 2.540, ss_hot 2.278 to 2.543, ff_cold 2.273 to 2.609. Single
   points outside the band fail to lock between locked ones (tt 2.631 and 2.655 GHz, ss_hot 2.253,
   ff_cold 2.627 and 2.654); each was one run, and the cause was not examined. At tt, code 0 with
   vctrl at 0.2 V reads 87.8 kHz against the 100 kHz limit. The sweep took 8,984 CPU-s, 77 minutes
   on 2 cores, and the detector at every code a further 1,061 CPU-s.

Detector deck repeated a time
   At ss_hot the first detector_codes run failed with "time does not increase". wrdata writes 9
   significant digits by default, and near 1.74 us the steps shrank below 1e-14 s at an edge of the
   divided-clock source, so three rows carried the same time. The deck sets numdgt=12 and all four
   corners were rerun. The peak_detector deck and the command benches' transients carry the same
   hazard and are unchanged, since none of their runs has met it.

Layout not byte-reproducible
   The datasheet's reader compares the input hashes that signoff records with the working copy,
   and only build/gds/lo_core.gds differed, because gdstk stamps the GDS with the time of writing.
   layout/lo_core.py now writes a fixed timestamp, and two builds give the same bytes.
