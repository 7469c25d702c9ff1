Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by
hand. A second set of cases came from reading the plan and the specification again, without
simulation. Each case below is kept with its severity, what was done about it, and the run that
shows it. Figures come from the schematic runs named in the last column; the corner runs are
those of ``signoff run signoff/preamp.toml`` and ``make corners``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covering run
   * - 1
     - The FVF compensated alone leaves the combined loop at ``y`` (gain (1 + alpha) gm2 / s Cy)
       at 4 to 6 degrees with 23 dB of peaking.
     - blocker
     - Miller capacitor Cc = 5 pF (cap_cmim) from ``y`` to ``out``; no capacitor from ``y`` to
       vdd. The third-order loop is worked in the design notes.
     - stability bench: tia_pm_deg and fvf_pm_deg at every corner, 5 and 15 uA
   * - 2
     - A probe on M2's gate alone returns about 1/alpha and never crosses 0 dB.
     - major
     - The stability bench breaks ``y`` between fvf_sense and current_amp, so M2 and M3 are
       driven together.
     - stability bench, fvf_pm_deg
   * - 3
     - The diode-connected preset stores the wrong current and can not charge the integrator in
       0.2 ms.
     - major
     - No preset. ``acquire`` raises the servo tail about 100 times for a few ms after the bias
       starts and after each rising ``en``, and a rescue in dc_servo pulls the servo gate down
       while M1 is off.
     - startup bench at every corner, 5 and 15 uA; restart bench (``en`` low for 2 ms while
       powered), row restart
   * - 4
     - With ``vref`` copied from ``mic`` the output has no room at the slow corner (10 % THD).
     - major
     - ``vref`` is a ground-referenced level of its own near 0.57 V; Rf's DC current goes into
       M2 and M3.
     - thd bench at slow; idle bench prints mic_v, out_v and out_offset_mv
   * - 5
     - The servo needs about 2 nF for its low corner, and the OTA noise grows as f_low Gs / C.
     - major
     - Real cap_cmim of some hundreds of pF on the servo gate. The kit's gate tunnelling made a
       tail below 1 nA impossible (see the design notes), so the tail is a few nA and the low
       corner is higher than planned.
     - noise bench at every corner; idle bench at fast (out_offset_mv); low_corner row
   * - 6
     - Any voltage on ``mic`` reaches ``out`` one to one, so ``vb_fvf`` ripple and M1's flicker
       refer to the input through 1/Rm.
     - major
     - ``vb_fvf`` and ``vref`` are RC-filtered to vss in bias_gen; M1 has 400 um2 of gate.
     - psrr and noise benches at every corner
   * - 7
     - The noise budget left out the flicker of Rs and of the servo PMOS gate.
     - major
     - Rs is at least 4 um wide; the servo PMOS is sized against both its flicker and its gate
       leakage (design notes).
     - noise bench at every corner; noise_stretch row printed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covering run
   * - 1
     - The servo has a stable dead state: the integrator holds the PMOS off, the JFET pulls
       ``mic`` to 0.03 V, M1 is off and ``out`` sits near 0.28 V, which the OTA reads as too
       much current. A solver finds this state from an operating point too.
     - blocker
     - dc_servo watches ``y``. While M1 is off (``y`` near vss) it pulls the servo gate down with
       a bounded current larger than the OTA can oppose, until ``mic`` is regulated again.
     - startup bench from vdd = 0 (``uic``, so ``mic`` starts at 0 V) at every corner and both
       currents
   * - 2
     - The startup row passed a preamplifier that never starts, since settling was measured
       against the run's own last value.
     - major
     - settle_ms is measured against ``out`` at the working operating point, and is the whole
       window when ``mic`` ends below 0.6 V.
     - startup bench; tests/test_measure.py (dead-state case)
   * - 3
     - A 50 ms supply ramp uses up the acquire window before the servo reaches its bias point.
     - major
     - The rescue acts whenever ``mic`` collapses, whatever acquire does, and a 50 ms ramp is a
       bench of its own.
     - startup_slow bench, row startup_slow_ramp
   * - 4
     - The fixed microphone model's gate charge (CGD lifts the gate by about 50 mV as ``mic``
       rises) decays with 33 ms, and a 40 Hz servo lags it by more than 10 mV at 20 ms.
     - major
     - Still open. The microphone model is fixed and is not changed. The servo's low corner
       sits at 62 to 97 Hz, above the planned 40 Hz, which shortens the lag, but at 15 uA the
       output is still about 10 mV behind at 40 ms and the startup row misses (37 ms at
       typical, 40 ms at slow). A servo fast enough would need a low corner above 150 Hz.
     - startup bench at 15 uA; open in the list of open items
   * - 5
     - Reference filters below 10 Hz can not settle in the 0.5 ms given to the bias.
     - major
     - bias_gen bypasses both filter resistors while the timer runs and releases them at two
       thirds of the acquire window, before the servo's tail drops. ``vref``'s pseudo-resistor
       is biased at 3 nA, so it settles within about 1 ms of the release instead of drifting
       for seconds.
     - startup and restart benches

Third review
------------

The first cut was run at the crossings that the three corners miss and its operating points
were read; the revised plan was then recomputed by hand. Figures in the last column come from
``signoff run signoff/preamp.toml`` of this revision (schematic) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covering run
   * - 8
     - ff, 1.08 V, 70 C, 15 uA: 1.30 % THD, because ``out`` sat 51 mV above ``vref`` and the
       positive peak left the load cascode 27 mV.
     - major
     - The type-2 servo supplies the gate leakage from its second integrator, so ``out`` sits
       within 3.3 mV of ``vref`` at every corner. The crossing is kept as the row
       thd_fast_low_supply.
     - thd bench at fast with vdd 1.08 V and 15 uA (0.30 %); rows output_offset and
       output_offset_mismatch
   * - 9
     - The load units run in triode and M2 and M3 keep 13 to 19 mV above vdsat.
     - major
     - Load units 8u/8u (W/L 1) with the pbias stack of the same units, vcasn's PTAT drop
       raised to 0.28 to 0.31 V and vcasp's to 0.20 to 0.23 V. At the 1 uA peaks M2 keeps 74 to
       91 mV, M3 68 to 85 mV and the load units 69 to 74 mV; at ff, 1.08 V, 70 C 74, 68 and
       66 mV (sign-off run on the schematics). The cascodes are not printed; estimated from
       their rest margins they keep about 45 to 55 mV at the peaks (design notes). On the
       extracted core the drain levels are the same within the printed figures, and vdsat is
       not printed (design notes, saturation margins).
     - on the schematics the idle and thd benches printed margin_m2_mv, margin_m3_mv and
       margin_load_mv; on the extracted core they print headroom_m2_mv, headroom_m3_mv and
       headroom_load_mv; the crossings in the design notes
   * - 10
     - The start-up reference fell back to a transient that returned ``out`` = 0 V, and runs
       stopped early at the crossings.
     - major
     - Every deck turns ngspice's transient fallback off (``optran 1 1 1 0 0 0``), so an
       operating point that does not converge at DC ends the run. The start-up figures fail
       when the run is shorter than 60 ms or ends less than 20 ms after ``acquire`` or the
       filter bypass has fallen. The other decks start Newton from nodesets of the nominal
       operating point at the same supply, so that every mismatch sample solves at DC, and
       a run at a crossing names it (``crossing``) and starts from that crossing's own state.
     - startup, startup_slow and restart benches at every corner; the crossings in the
       design notes; tests/test_measure.py
   * - 11
     - Degenerating the output load leaves it no room at ss, 1.08 V, 0 C with wcs Rf.
     - blocker
     - The load is not degenerated.
     - thd bench margins at slow and at the fast, 1.08 V crossing
   * - 12
     - A type-2 servo raises its own amplifier noise 1.6 to 1.7 times.
     - major
     - Accepted with the type-2 servo, whose share is 150 to 267 pA (first cut 196 to 240 pA).
       With the bias lines quietened the servo is now the largest share at every corner, and
       at fast and 15 uA the servo and core alone give 318 pA, so the noise row stays open.
     - noise bench with its per-block shares at every corner
   * - 13
     - Corner, start-up and ``acquire`` did not fit together: a 50 Hz type-2 loop is 20 to
       23 mV behind at 20 ms, and speeding one path cuts the margin.
     - major
     - ``acquire`` raises both tails about 25 times and is released along a ramp over tens of
       ms, so the loop follows the JFET's gate charge. The zero stays at or below 0.21 of the
       crossover.
     - startup at every corner and both currents; stability bench servo_pm_deg; ac low_corner
   * - 14
     - The power budget did not add up; gm1 Rm was 1.30 at 70 C with Ib at 0.5 uA.
     - major
     - The bias revision (Ib 0.8 uA from a ratio-1 master, 6.3 to 6.6 uW at typical) was
       taken back, so Ib stays at 0.5 uA. With the saturation margins of finding 9 the power
       is 4.81 uW at typical (3.6 to 5.8 uW over the corners).
     - idle bench power_uw
   * - 15
     - The specification asks for LU.b and the wide-metal spacing to be measured by a script
       of the project's own.
     - major
     - None. The project writes no check that signoff makes, and signoff's drc runs the kit's
       deck with both rules; the README says so. The drawn core has no violation of either
       in that deck (this revision's sign-off run of tia_core).
     - signoff drc of tia_core

Fourth review
-------------

The drawn core and the servo revision were reviewed with the core extracted: the noise bench's
per-device spectra at fast and 15 uA, start-up, idle and overload decks at the crossings and at
typical, the revised plan recomputed by hand, and ``make typ`` on a fresh clone. Figures in the
last column come from this revision's by-hand ``signoff sim`` runs before its CI run and from
its sign-off run. Findings 21 and 22 (the overload and the rescue) are still open, and 26 (the
area) is covered by ``make area``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covering run
   * - 16
     - ``make typ`` in a fresh clone stopped at "there is no file build/layout/tia_core.gds";
       ``corners``, ``noise`` and ``mc`` likewise.
     - major
     - Those targets build the netlists and the layout that they simulate.
     - ``make typ`` and ``make model-check`` in a fresh clone with an empty HOME
   * - 17
     - ff, 1.32 V, 70 C, 15 uA: 381 pA, set by the servo's crossover (proportional OTA 169,
       followers 118, ``vref`` 151 pA).
     - major
     - Partly fixed. The bias lines other than ``vref`` fell from 147 to 81 pA (a four times
       larger master, no new capacitance), which gives 354 pA. A four times slower idle loop
       by current gave 278 pA and at most 300 pA at every corner, but its start-up failed the
       start-up rows, so it is not kept and the noise row stays open (design notes, noise).
     - noise bench at every corner, its per-block shares
   * - 18
     - Cutting both tails moves the zero up against the crossover (f_z / f_c about 0.84) and
       MG2's gate current costs about 6 mV of offset on a weaker integral OTA.
     - major
     - In the slower loop of the noise attempts the integral gm fell as the square of the
       proportional one (quarter tails and 4:1 mirrors), which gave f_z / f_c of 0.08 to 0.23
       and offsets within 2 mV. A thick-oxide MG2 left no operating point at typical and
       slow, and a thick-oxide MS needs about 70 mV more of gate drive than the slow corner
       has (both weighed in the design notes). The kept servo is printed with f_z / f_c at
       every corner and at both supply crossings, at most 0.3.
     - rows servo_zero_ratio, servo_zero_ratio_fast_low_supply,
       servo_zero_ratio_slow_high_supply, output_offset_fast_low_supply
   * - 19
     - A 17 Hz idle loop lags the JFET's gate drift after power-up: 92 mV off at 60 ms.
     - major
     - Seen in the noise attempts (14.5 mV off at 60 ms at fast with the landed boost, 28 to
       123 mV off at 8 ms with a two-level release). Not fixed; the kept servo's idle loop is
       the landed one, so the start-up rows hold.
     - startup, startup_slow and restart at every corner and both currents
   * - 20
     - The graded release is far slower than stated, and no row saw it.
     - major
     - The start-up benches print the tail against its idle value at their end and the time
       at which it stays within 1.25 times of it, and the row startup_release bounds that at
       150 ms. The boost now ramps down on 29 pF through eight 1u/400u itail devices in series
       and the tail is released in 59 to 99 ms (CI run of commit 13fed47).
     - startup bench, row startup_release
   * - 21
     - A loud sound triggers the rescue, which overrides the servo.
     - blocker
     - The overload bench drives 10 uA peak bursts at 1 kHz and 50 Hz and prints the recovery,
       the least ``mic`` and the ``vb_fvf`` shift; ``make overload-long`` runs 20 Hz and noise
       bursts at the corners. A rescue that waits about 30 ms after ``acquire`` was built and
       not kept (design notes, overload), so recovery is still 6 to 90 ms and the rows are not
       in; listed as open.
     - overload bench (no row yet), ``make overload-long``
   * - 22
     - No single rescue qualifier separates a loud sound from a dead microphone.
     - major
     - Confirmed: with the rescue acting only during ``acquire`` the fast corner recovered from
       both bursts within 16 ms, but the dead state became a DC solution at typical and slow
       and the 50 ms ramp never settled. The two-part rescue is not landed; listed as open.
     - startup_slow_ramp row; overload bench
   * - 23
     - 1.25 times Rs leaves MS no headroom at the slow corner.
     - major
     - Rs stays at 11.7 kOhm, and M1 and Ib stay at 0.5 uA, so the servo still carries at
       most 16 uA.
     - idle bench headroom figures at slow
   * - 24
     - The listed crossing ss, 1.32 V, 0 C works; the nodesets were picked by supply alone.
     - minor
     - The nodesets are keyed on a ``crossing`` parameter as well as the supply, a row at a
       crossing passes its own, and the crossings ran on the extracted core from their own
       states. Every run solves, and the crossing left the open items.
     - ``make crossings``, rows at both supply crossings
   * - 25
     - The start-up benches judged settling against their own operating point only.
     - major
     - They also judge it against ``vref`` (15 mV, the 10 mV band plus the offset row's 5 mV),
       and settle_ms is the later of the two.
     - startup, startup_slow and restart
   * - 26
     - The area is never reported, and 0.73 mm2 of it is MIM.
     - major
     - ``make area`` prints each block's area (the drawn core by signoff's LVS figure, the others
       estimated from their netlists), kept in the README and the datasheet: 0.87 mm2, 86 %
       of it cap_cmim. CB fell from 59 to 29 pF with the release; no capacitance was added.
     - ``make area``
   * - 27
     - Supply rejection at supply and temperature crossings: 30.5 to 33.4 dB, -0.6 dB at ff,
       1.08 V, 0 C.
     - major
     - pbias filter over a vdd n-well, linear vb_fvf filter, ``mic`` raised, servo pair W/L 1/4,
       followers doubled.
     - psrr crossing rows
   * - 28
     - The bias timer's latch nodes carried ideal 200 and 400 fF capacitors listed as wire loads.
     - minor
     - cap_cmim of the same values; the area estimate refuses a plain capacitor above 50 fF.
     - ``make unit``, start-up rows
