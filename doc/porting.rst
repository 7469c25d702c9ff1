Porting note: 0.35 um at 1.4 V to sg13_lv at 1.2 V
===================================================

The preamplifier is the flipped-voltage-follower current-sensing transimpedance stage of
Yodtean and Thanachayanont ("A Micropower CMOS Preamplifier for Cochlear Implant System",
Section 2.1), which the paper simulated in a 0.35 um CMOS process at 1.4 V (Section 3). We run
it on sg13_lv devices from 1.08 to 1.32 V and 0 to 70 C. Our copy of the paper has lost its
figures, so the original's sizes and bias currents (its Fig. 4) are not known to us, and this
note compares topology and reported figures only. The original was not simulated in this kit,
and no simulation was run for this note.

Figures marked extracted come from this revision's CI run, which simulates the transimpedance
core as extracted from its layout (capacitance only) and the bias generator and servo as
schematics. Figures marked schematic come from the earlier runs that the design notes name, and
figures marked hand are arithmetic on quoted values.

What was kept
-------------

We kept the FVF current-sensing cell (M1, a common-gate PMOS whose source is the JFET drain
``mic``, with its sink Ib at ``y``), the scaled cascode mirror (M3 is four units of M2, so
alpha = 4), the shunt feedback through Rf from ``out`` to ``mic`` and the 5 pF load of the
paper's Section 3. Equation (1) of the paper carries over, with the sign turned because a larger
microphone current makes ``out`` rise here:

.. math::

   R_m = R_f \frac{\alpha}{1 + \alpha} = 125\,\mathrm{k\Omega} \cdot 0.8 = 100\,\mathrm{k\Omega}

Three parts are not in the paper's text. A 5 pF Miller capacitor from ``y`` to ``out``
compensates the combined FVF and transimpedance loop, which without it has a pole pair at
+57 +/- j463 kHz (design notes, The third-order loop, hand solution at the first cut's
operating point, schematic). A DC servo carries the microphone's bias current, and a
beta-multiplier bias generator feeds every block through filtered lines.

Supply and headroom
-------------------

At 1.08 V we have 0.32 V less than the original (hand). The slow corner (ss, wcs passives,
1.08 V, 0 C) sets the headroom, planned as below (Architecture of the current-sensing
microphone preamplifier, Operating point and headroom).

.. list-table::
   :header-rows: 1

   * - node
     - level
     - what bounds it
   * - ``mic``
     - 0.62 to 0.66 V planned; held at or above 0.6 V, as measured at the corners in the README's
       Results (mic node row)
     - at least 0.6 V, at most vdd - 0.41 V so that the servo PMOS keeps 0.2 V of Vsd under its
       11.7 kOhm source resistor (0.21 V at 16 uA, wcs)
   * - ``y``
     - near 0.35 V at typical, 0.27 V at fast (first cut's idle bench, schematic)
     - 0.12 V of Vsd for M1 above, Ib's saturation below
   * - ``out``
     - ``vref`` (about 0.57 V), +/- 0.11 V for a 1 uA peak at wcs Rf
     - 0.35 V floor for M3 and its cascode, 0.3 V below vdd for the load
   * - ``vcasn``, ``vcasp``
     - PTAT drops of 0.28 to 0.31 V and 0.20 to 0.23 V
     - M2, M3 and the load units at least 50 mV above vdsat at the signal peak

Three things changed to make this fit. ``vref`` is a ground-referenced level of its own, because
a copy of ``mic`` left the output no room at the slow corner (10 % THD, Design review, First
review, a hand case). The output load is not degenerated, which would leave it no room at
ss, 1.08 V, 0 C with wcs Rf (Design review, Third review, a hand case). Both cascode drops were
raised from 0.19 V, because the previous revision's sign-off run had the load units in triode
and M2 and M3 at -41 to +14 mV from vdsat at the peaks (design notes, Saturation margins,
schematic). On the extracted core the least Vds at the 1 uA peaks is now 265 mV for M2 and M3
and the least Vsd 199 mV for the load (README, Results). The cascodes are not printed, and
their 45 to 55 mV at the peaks is an estimate.

Devices
-------

Every device in the signal path is a thin-oxide sg13_lv device. The kit models them with PSP
103.6 (``libs.tech/ngspice/models/sg13g2_moslv_mod.lib``), which gives no threshold voltage
directly, and no bench prints one, so no threshold is quoted here. M1 runs in weak inversion
(gm1 10.2 uS at 0.47 uA) and M2 in moderate inversion (gm2 5.9 uS at 0.54 uA), both from the
first cut's idle bench at typical and 10 uA (schematic). The servo, its OTAs and the 50 nA bias
master are subthreshold as well. These models shift the threshold with finger width, so every
bias line copies its master's geometry and M1 is a single 40 um finger like its replica in the
bias generator (design notes, Bias generator).

M1 sits in its own n-well tied to ``mic``, its source, so its Vsg carries no body effect and no
well junction couples vdd into ``mic``. The supply-rejection budget allows at most 0.5 pF from
vdd to ``mic`` (Architecture, Budgets).

Leakage at 70 C decided several circuits. Every sg13_lv NMOS leaks about a nA at ff, 70 C
whatever its width (1.4 to 2.4 nA at 0.35 V for 0.15 to 2 um wide devices, a device bench of the
kit's models run by hand), and a 1000 um2 sg13_lv_pmos gate tunnels 0.5 nA at typical and
1.2 nA at ff, 70 C (dc_servo's development bench, schematic). The integrator therefore has no
reset switch (one leaked 0.9 nA at ff, 70 C in the idle bench), the pbias filter is a 10 MOhm
rppd because the load gates leak 0.29 nA (noise deck at fast, 15 uA), and the servo is of
type 2 (below). Both figures are schematic. The one thick-oxide device is the disable pull on
the filtered nbias node, an sg13_hv_nmos 0.3u/1u. It leaks 0.14 pA at ff, 70 C, where the
stacked sg13_lv pull before it leaked 0.88 nA and pulled nbias 50 mV low, and still sinks
2.9 uA at ss, 0 C (design notes, Bias generator, schematic). A thick-oxide servo PMOS is weighed
in the revision plan (Architecture, Revision: a quiet servo that survives loud sounds) and is
not built.

Flicker sizing
--------------

The paper's noise analysis keeps thermal noise only (Section 2.3, eqs. (2) and (3)). We sized
the core devices by gate area for their flicker noise. The shares below are input-referred,
100 Hz to 10 kHz, at fast and 15 uA, from the sign-off run with the extracted core
(Architecture, Revision: a quiet servo that survives loud sounds).

.. list-table::
   :header-rows: 1

   * - device
     - size, gate area
     - figure that decided it
     - share (pA)
   * - M1
     - 40u/10u, 400 um2
     - its flicker reaches ``out`` one to one. The first cut gave 142 pA at fast against an 80 pA
       budget (Architecture, Budgets, first cut's sign-off run, schematic)
     - 121
   * - Ib
     - four 1u/20u, two pairs in series, 80 um2
     - one unit gave 110 to 118 pA at typical and fast, 15 uA (noise bench before the change,
       schematic). The W/L of one nbias unit is kept, so the nbias stack still sets 0.5 uA
     - 90
   * - M2, M3
     - five units of 2u/16u, 32 um2 each
     - at 4u/16u ``y`` fell to 0.22 V at fast, below the 0.24 V that Ib needs, and THD reached
       1.72 % (sign-off run of that cut, schematic)
     - 48 (M2)
   * - load
     - four 8u/8u with 4u/1u cascodes, 64 um2 each
     - W/L 1 for a vdsat of 0.13 to 0.16 V, where the 2u/20u units were in triode
     - 35

The core gives 172 pA there, the servo 267 pA and the bias lines 210 pA. The noise row (at most
300 pA rms) is met at typical and slow and missed at fast, 200 to 381 pA over the corners
(README, Results, extracted), and stays open.

Feedback resistor
-----------------

For 100 dBOhm with alpha = 4 we need Rf = 125 kOhm. It is rppd, 1 um wide to keep its flicker
small and 483 um long. The kit gives rppd 260 Ohm per square at typical, 234 at bcs and 286 at
wcs, +/- 10 % (``libs.tech/ngspice/models/cornerRES.lib``), with 35 Ohm um per head and 6 nm of
extra width (``resistors_mod.lib`` beside it). The 480 squares then give 124.9 kOhm at typical,
112.4 kOhm at bcs and 137.4 kOhm at wcs, which is 100.0, 99.1 and 100.8 dBOhm (hand). The
extracted runs give 99.1 to 100.8 dBOhm at every corner and under mismatch (README, Results), so
the sheet-resistance corners account for nearly all the spread, about 0.9 dB each way of the
+/- 3 dB limit. The same spread sets the output swing, 0.11 V for a 1 uA peak at wcs and 0.09 V
at bcs (hand). The drawn resistor is twelve 40.25 um strips in series with a dummy on each
side, whose extra heads add about 0.8 kOhm, or 0.05 dB (design notes, Layout of the core).

DC servo
--------

The JFET draws 5 to 15 uA. Through Rm that would move ``out`` by 0.5 to 1.5 V (hand), and the
output window at 1.08 V is 0.35 to 0.78 V (hand, from the table above). The paper's text does
not say how the original carried this current (its Section 3 gives 11.9 uW for the buffer at
1.4 V, about 8.5 uA by hand). Here Rf carries only (``mic`` - ``vref``)/Rf, at most 1 uA, which
M2 absorbs, and the servo sources the JFET's current and about 1.7 uA for the core into ``mic``.
It is a 1000u/1u sg13_lv_pmos in weak inversion under an 11.7 kOhm rppd, its gate held by
485 pF of cap_cmim and driven by two subthreshold OTAs that compare ``out`` with ``vref``.

The gate leakage of that PMOS chose the loop, because the first cut's first-order servo supplied
it through the OTA's input error. The rows below come from the design notes (DC servo, hand
analysis and dc_servo's development runs, schematic), the Design review (Third review,
schematic) and the runs named in the cells.

.. list-table::
   :header-rows: 1

   * - servo
     - offset of ``out``
     - settling after a 1 ms ramp
     - cost
   * - first order (first cut)
     - 22 mV at typical, 51 mV at ff, 1.08 V, 70 C, where THD reached 1.30 % at 15 uA
     - 37 ms at typical, 40 ms at slow, 15 uA (first cut's sign-off run, schematic)
     - none beyond the OTA
   * - first order, leakage cancelled by a replica
     - 5 mV at ff, 1.08 V only if the replica tracks 0.2 to 2.3 nA within about 16 %
     - at 85 Hz still about 20 mV behind the JFET's drift at 20 ms (hand)
     - a replica, and the graded release of ``acquire`` as well
   * - type 2 (built)
     - -3.7 to 0.1 mV, -6.6 to 5.6 mV under mismatch (README, Results, extracted)
     - 3.8 to 5.2 ms (README, Results, extracted)
     - 12 devices, 88 pF, servo noise 150 to 267 pA against the first cut's 196 to 240 pA

The second integrator carries the leakage, so the offset is the integrating OTA's own. The servo
margin is 78.6 to 84.8 degrees and the low corner 54 to 93 Hz (README, Results, extracted), with
the zero at most 0.21 of the crossover (design notes, DC servo, schematic). The servo is now the
largest noise share at every corner (Design review, Third review), and with noiseless bias lines
the servo and core would still give 318 pA at fast and 15 uA (hand, design notes, Noise).

Reported figures
----------------

The original's figures are the paper's Table I. Ours are from the README's results table (this
revision's CI run, extracted core). Gain, bandwidth and noise are not like for like, because the
paper quotes a voltage gain, a unity-gain frequency and input voltage noise. We have not
converted them, since the paper's text gives neither its Rf nor its microphone model.

.. list-table::
   :header-rows: 1

   * - figure
     - original (Table I)
     - this design (extracted core)
   * - process, supply
     - 0.35 um CMOS, 1.4 V
     - SG13G2 sg13_lv, 1.08 to 1.32 V
   * - gain
     - 22 dB (voltage)
     - 100.0 dBOhm at typical, 99.1 to 100.8 dBOhm at every corner
   * - bandwidth
     - 77 kHz unity-gain frequency
     - 105 to 211 kHz high corner into 5 pF, 54 to 93 Hz low corner
   * - phase margin
     - 74 deg
     - 72.8 to 86.3 deg at ``fb``, 58.2 to 74.0 deg at ``y``
   * - power
     - 5.2 uW, and 11.9 uW in the microphone buffer
     - 4.77 to 4.78 uW at typical, without the microphone's current
   * - noise
     - 5.7 uV, 10 Hz to 10 kHz
     - 200 to 381 pA rms, 100 Hz to 10 kHz (missed at fast)
   * - THD
     - below 0.5 % (Section 3)
     - 0.20 to 0.30 % at 1 uA peak, 1 kHz

Not checked
-----------

The original was not simulated in SG13G2, so the cost of the port is argued from our own runs
and not measured against it. No sg13_lv threshold is quoted, and the cascode margins at the
signal peaks are estimates. The real-number model is fitted to this design's own runs (design
notes, Real-number model) and says nothing about the original.
