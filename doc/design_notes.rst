Design notes
============

The preamplifier follows the flipped-voltage-follower current-sensing (FVFCS) transimpedance
stage of Yodtean and Thanachayanont ("A Micropower CMOS Preamplifier for Cochlear Implant
System", Section 2.1 and eq. (1)), ported to sg13_lv devices at 1.2 V, with a DC servo that
carries the microphone's bias current and a beta-multiplier bias. These notes keep the reasons
behind the sizes and every design failure met on the way, with its cause and fix. Since the
core was drawn (layout of the core, below), the sign-off runs simulate it as extracted; a
figure marked schematic comes from a run before that, on the schematics with estimated wire
loads.

Transimpedance core
-------------------

M1 (sg13_lv_pmos, 40 um by 10 um, own n-well on ``mic``) is a common-gate follower that holds
``mic`` at ``vb_fvf`` plus its Vsg. Any change of the microphone current moves ``y`` and with it
M2, which takes the change from ``mic``. M3 is four units of M2 and sends alpha times the signal
into ``out``, where Rf closes the shunt loop back to ``mic``. With the loop gains large,

.. math::

   R_m = \frac{v_{out}}{i_{mic}} = R_f \frac{\alpha}{1 + \alpha} = 125\,\mathrm{k\Omega}\cdot 0.8 = 100\,\mathrm{k\Omega}

and a larger microphone current makes ``out`` rise.

.. list-table:: Core devices
   :header-rows: 1

   * - device
     - size
     - reason
   * - M1
     - sg13_lv_pmos 40u/10u, one finger
     - 400 um2 of gate, since its flicker reaches ``out`` one to one; weak inversion at 0.5 uA
   * - Ib
     - four sg13_lv_nmos 1u/20u, two pairs in series, in parallel
     - the W/L of one nbias unit at 0.5 uA, so the nbias stack still sets it, with four
       times the gate area for flicker (one unit gave 110 to 118 pA at typical and fast,
       15 uA, in the noise bench before this change, schematic)
   * - M2, M3 (4 units)
     - sg13_lv_nmos 2u/16u each
     - W/L of 1/8 puts ``y`` near 0.35 V at typical and 0.27 V at the fast corner (idle
       bench of the first cut, schematic), so Ib stays saturated; 32 um2 each for flicker
   * - cascodes
     - sg13_lv_nmos 4u/1u, one per unit
     - same density on both sides so that M2 and M3 see the same drain voltage, about 0.3 V
       from ``vcasn`` (saturation margins below)
   * - output load
     - 4 units of sg13_lv_pmos 8u/8u with 4u/1u cascodes
     - 2 uA; W/L of 1 puts vdsat near 0.13 to 0.16 V, so the 0.2 to 0.23 V that ``vcasp``
       leaves them keeps them in saturation; 64 um2 each for flicker; cascoded for loop gain
       and supply rejection
   * - Cc
     - four cap_cmim 28.85 um square, 5 pF in all
     - Miller capacitor from ``y`` to ``out`` for the combined loop; four units because the
       kit's Magic device stops at 30 um a side (layout below)
   * - Rf
     - rppd 1 um by 483 um, drawn as twelve 40.25 um strips in series
     - 125 kOhm including its heads; 1 um wide so its flicker stays small

The third-order loop
--------------------

Node ``y`` drives M2 and M3 together, so the FVF loop (``y``, M2, ``mic``, M1) and the
transimpedance loop (``y``, M3, ``out``, Rf, ``mic``, M1) share M1 and ``y``. With the
microphone current leaving ``mic`` as the input, the nodal equations are

.. math::

   (sC_m + g_{m1} + 1/R_f)\,v_m - v_o/R_f + g_{m2} v_y &= -i_{in} \\
   -v_m/R_f + (s(C_o + C_c) + 1/R_f + g_o)\,v_o + (\alpha g_{m2} - sC_c)\,v_y &= 0 \\
   -g_{m1} v_m - sC_c v_o + (s(C_y + C_c) + g_y)\,v_y &= 0

The built sizes give, at typical and 10 uA (operating point of the idle bench run by
the first cut's bench runner, schematic):

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - source
   * - gm1 (M1 at 0.47 uA)
     - 10.2 uS
     - operating point
   * - gm2 (M2 at 0.54 uA)
     - 5.9 uS
     - operating point
   * - C_m at ``mic``
     - about 12 pF
     - 10 pF pin and board, M1's source and well, the servo drain
   * - C_y at ``y``
     - 1.2 pF
     - gates of M2 and M3 (0.23 pF each), wiring
   * - C_o at ``out``
     - 5.05 pF
     - load and wiring
   * - C_c
     - 5 pF
     - cap_cmim
   * - g_y
     - 1/(12.3 MOhm)
     - output conductance of Ib and M1

Solved for its poles, the loop has one real pole near 770 kHz and a complex pair at
-96 +/- j138 kHz, a natural frequency of 168 kHz with a damping of 0.57. The pair sets the
high corner, and the ac bench at typical and 10 uA (the first cut's bench runner, schematic) gives
163 kHz, 13 times the 12 kHz that the specification asks. A damping of 0.57 corresponds to
about 57 degrees of margin; the stability bench in the same conditions measures 67 degrees
at ``y`` (crossover 89 kHz) and 80 degrees at ``fb`` (crossover 64 kHz). Without C_c the same
equations put the pair in the right half-plane at +57 +/- j463 kHz, so the core would
oscillate near 470 kHz, which is the failure that the design review found for an FVF
compensated on its own.

DC servo
--------

The servo sources the microphone current plus about 1.7 uA for the core (Ib through M1, M2
and Rf) into ``mic``. A 1000 um by 1 um sg13_lv_pmos (MS) in weak inversion sits under an
11.7 kOhm rppd source resistor (4 um wide, 0.21 V at 16 uA at the wcs corner). Its gate is
held to vdd by 485 pF of cap_cmim (CI). When ``out`` rises above ``vref`` the gate is pulled
down and the servo sources more, which brings ``out`` back.

Two servos were compared before this one was built. A first-order servo with the PMOS gate
leakage cancelled by a replica would have to track 0.2 to 2.3 nA of gate current within
about 16 % over gate voltage, temperature and microphone current to hold 5 mV at ff, 1.08 V
(76 nS of OTA transconductance leaves 0.38 nA of residual), and at 85 Hz it is still about
20 mV behind the JFET's drift at 20 ms, so it would need the same graded release. A type-2
loop carries the leakage in its second integrator, so the offset is the integrating OTA's
own error only; it costs 12 devices, 88 pF and some noise. The numbers favour type 2 (hand
analysis, dc_servo's development runs, schematic).

The loop is of type 2. Both OTA inputs pass through NMOS source followers (gain a_f of about
0.89), because at the slow corner the servo gate sits near 0.26 V and the OTA outputs need
the lower common mode. The followers run at eight itail units, and the proportional pair
(MIS, MIR) is 10u/40u. Both set the tail low enough that MIS stays saturated under the servo
gate at ss, 1.08 V, 70 C and 15 uA, where the gate sits at 0.33 V and ``vref`` is at its
highest (supply rejection below). Two subthreshold OTAs share the followers:

- the proportional path, a five-transistor OTA (gm_p, one itail unit of tail) whose output
  is the servo gate;
- the integral path, an OTA with mirrored outputs (gm_1, one unit) integrating on 88 pF of
  cap_cmim (CINT). Its output drives MG2, a long NMOS that sinks current from the servo
  gate through a diode (MG2D) and a 10-unit limiter (MG2L).

In steady state MG2 carries exactly the gate leakage of MS and whatever else flows into the
gate node, so the offset of ``out`` is only the integral OTA's own offset and its output
node's leakage over gm_1. With G_s = g_m,MS / (1 + g_m,MS R_s), R_m = 100 kOhm and gm_2 the
transconductance of MG2 with its diode,

.. math::

   L(s) = R_m G_s a_f \frac{g_{m,p}}{s C_I} \left(1 + \frac{\omega_z}{s}\right), \qquad
   \omega_c \approx \frac{R_m G_s a_f g_{m,p}}{C_I}, \qquad
   \omega_z = \frac{g_{m,1}\, g_{m,2}}{g_{m,p}\, C_{INT}}

.. list-table:: Loop at 15 uA (operating points of the idle bench, schematic; crossover and
   margin from the stability bench)
   :header-rows: 1

   * - corner
     - gm_p, gm_1, gm_2 (nS)
     - f_c by hand, simulated (Hz)
     - f_z (Hz)
     - margin (deg)
   * - typ
     - 52, 52, 10.1
     - 110, 86
     - 18
     - 79.1
   * - slow
     - 46, 47, 6.4
     - 84, 69
     - 11.6
     - 84.8
   * - fast
     - 64, 59, 13.7
     - 136, 114
     - 23
     - 78.7

The zero stays at or below 0.21 of the crossover although gm_2 follows the gate leakage
(0.22 nA at slow to 1.8 nA at ff, 1.08 V, 70 C), because gm_1 and gm_p come from the same
itail units and only gm_2 moves.

The stability bench measures the zero as well. It fits the servo's loop gain from a thirtieth
to a half of the crossover to (b s + c) / (s^2 + d s + e), whose two poles are the leaks of
the servo gate and of the integrator, and prints f_z = c / (2 pi b) (servo_zero_hz) and its
ratio to the crossover (servo_zero_ratio). At typical and 15 uA the fit gives 17.4 Hz, 0.200
of the 87.1 Hz crossover, with the leaks at 0.85 and 0.38 Hz and the fitted gain within 0.2 %
of the measured one (``signoff sim`` of the stability bench, extracted core). The fit stops
the bench when it is ill-conditioned, departs more than 5 % from the measured loop gain or
puts the zero in the right half-plane.

``acquire`` and the graded release. While ``acquire`` is high, a 24-unit PMOS feed holds a
replica stack (MBREP) at the gate voltage for 24 units, and MBSW copies that level onto
``boost``. MAP (the replica's geometry) adds 24 units to the proportional tail and MAI, four
of the same devices in series, about an eighth of that to the integral tail, so the zero moves
down against the crossover while ``acquire`` runs. When ``acquire`` falls, ``boost`` holds on
29 pF (CB) and eight 1u/400u itail devices in series discharge it at 30 to 120 pA. The tail
excess falls by one e-fold per n kT/q of ramp, 13 ms at slow to 21 ms at typical, so the
crossover comes down from about 25 times within 60 to 100 ms while the JFET's gate charge
decays (tau 31 to 33 ms). The ramp devices have the unit's 1 um width: the 0.15 um devices
of the first ramp ran four times faster at fast than at slow, and the wide long ones spread
less than two times. At DC ``boost`` is at vss and
the short stacked boost devices leak about 3 % of a unit, as the first cut's switches did.

The collapsed-``mic`` rescue and the enable logic are kept. The integrator node has no reset
switch: any sg13_lv NMOS off switch leaks a nA at ff, 70 C, more than the node can carry.
With ``en`` low the itail mirrors are off, so the limiter holds MG2 off and ``integrator``
keeps its state.

.. list-table:: New servo devices and their sizes
   :header-rows: 1

   * - device
     - size
     - reason
   * - MIS1, MIR1
     - sg13_lv_nmos 10u/10u
     - the proportional pair's size, for matching
   * - MLS1, MLR1, MOS1, MOR1
     - sg13_lv_pmos 1u/40u
     - diode Vsg above 4 kT/q at fast, so the mirrors are saturated
   * - MNR1, MNO1
     - sg13_lv_nmos 0.15u/250u
     - the same for the return mirror; ``integrator`` can go down to 0.13 V
   * - MTAIL1
     - sg13_lv_nmos 1u/20u
     - one unit, so that the MG2 gate leakage (0.15 nA at fast with 400 um of length)
       costs little offset
   * - CINT
     - cap_cmim 12 of 70 um square, 88 pF
     - puts the zero below 0.3 of the crossover at the highest leakage
   * - MG2, MG2D
     - sg13_lv_nmos 0.15u/200u over 0.15u/40u
     - Vgs at fast keeps ``integrator`` above the return mirror's saturation, and the
       pair fits under the servo gate at the slow corner (0.26 V)
   * - MG2L
     - 10 itail units
     - limits windup; above the boosted OTA's own offset current during ``acquire``
   * - MAP, MAI, MBREP
     - sg13_lv_nmos 0.15u/0.13u, two in series with m=4 for MAP and MBREP, four in series
       for MAI
     - short devices have the high threshold that keeps their leakage at DC low
   * - CB, MBS1 to MBS8
     - 29 pF, eight sg13_lv_nmos 1u/400u in series
     - e-fold of the tail excess in 13 to 21 ms

Noise at 15 uA (noise bench, schematic) is 205 pA from the servo at typical and 267 pA at
fast, against about 170 pA. The largest shares at fast are MS (127 pA, mostly flicker and gate
shot noise), Rs (113 pA, thermal), the proportional OTA (MLO 95, MLD 94, MIS 65, MIR 59) and
the follower bias devices (72, 70). MG2 and MG2D add 26 and 23 pA. Rs is at its thermal
floor, so the next cut must lower the proportional OTA's share, for example with half its
tail and a lower crossover, which the graded release now allows.

After a 1 ms ramp ``out`` is within 10 mV of its DC operating point after 1.7 to 3.1 ms, and
175 ms after the ramp it is -0.23 to +0.60 mV from it (settle_op_ms and out_end_offset_mv of
the start-up bench, the CI run of commit 78fa16d, extracted core).

The start-up and restart benches run 175 ms past their origin (the end of the ramp, or the
rising ``en``) and print more than the settling to the deck's own operating point
(settle_op_ms, 10 mV). settle_vref_ms is the settling to ``vref`` at the end of the run within
15 mV, the 10 mV band plus the 5 mV that the output-offset row allows, and settle_ms is the
later of the two. The servo's proportional tail is the sum of the drain currents of MIS and
MIR, taken against its value at the deck's operating point, where ``acquire`` is low.
release_ms is the time from the origin after which it stays below 1.25 times that value, or
the whole run if it never does, and tail_end_ratio is the ratio at the end. A run must go on
20 ms past its last mode change (the end of ``acquire`` or of the filter bypass).

.. list-table:: Start-up figures at typical and 15 uA (the CI run of commit 78fa16d,
   extracted core)
   :header-rows: 1

   * - bench
     - settle_op_ms, settle_vref_ms
     - release_ms
     - tail_end_ratio
     - out_end_offset_mv
   * - startup (1 ms ramp)
     - 2.42, 2.20
     - 99.3
     - 1.010
     - -0.19
   * - startup_slow (50 ms ramp)
     - 4.30, 0.22
     - -14.5
     - 0.9997
     - -0.17
   * - restart
     - 1.47, 1.20
     - 103.4
     - 1.013
     - -0.05

After a 1 ms ramp the tail comes within 1.25 times its idle value after 59 ms at slow, 74 ms at
fast and 99 ms at typical (startup_release, at most 150 ms, met in the CI run of commit 78fa16d). A release that ends within the last 20 ms of a run is not seen to hold, so it would
count as none and the figure would be the run's length. On the slow ramp
``acquire`` ends at 20 ms, with vdd near 0.5 V, and the tail is released before the ramp
ends. By the end of the longer runs ``out`` is within 2 mV of the operating point.

Each start-up deck runs at a 1 us step limit until 12 ms (15 ms for restart, 60 ms for the
slow ramp), past the timer's last latch at every corner, and then under ngspice's own step
control (``stop when``, then ``resume`` with ``nostepsizelimit``). Fixed limits of 2 to 50 us
stalled with 'timestep too small' where a timer latch flips or ``en`` rises. The bench fails
when ``acquire`` or the bypass ends after the fine part. The decks run with trtol 1, chgtol
1e-16 and itl4 100 (the design failure on stalls at the logic edges below).

The servo schematic is written by ``xschem/dc_servo_sch.py`` from its device table.

Bias generator
--------------

A subthreshold beta multiplier (K = 8, rppd) makes a master current of about 200 nA (eight
25 nA units a side, four times the previous revision's, for the noise below), cascoded on
both sides. Every line is a copy of the master with the geometry of its master device,
scaled with m, because these models shift the threshold with finger width. The nbias and
pbias lines come from stacks of ten core unit devices in series at 50 nA, which have the
current density of one unit at 0.5 uA, so the core mirrors them exactly (the pbias stack is
ten 8u/8u load units). vcasn and vcasp are ten cascode units over a PTAT drop across rppd of
0.28 to 0.33 V (vcasn) and 0.20 to 0.25 V (vcasp), slow to fast at 15 uA, which sets the drain voltage of M2 and M3 and the
source-drain voltage of the load units. ``vb_fvf`` is the gate of a replica of M1
(ten places of two 40 um by 10 um fingers in series at 100 nA, hence M1 is a single 40 um
finger too) whose
source sits on a ground-referenced level of a unit Vgs plus a PTAT drop, and ``vref`` is a tap
on the same level. The level rises about 0.7 mV/K and about 60 mV from ff to ss, so ``mic``
spans 0.61 V (ff, 0 C) to 0.73 V (ss, 70 C) over the corners and crossings (operating points
of the supply-rejection runs by hand on the circuit of commit 78fa16d, extracted core). Rlevel_top, between the level and the
``vref`` tap, is seven segments so that the low end stays above 0.6 V; the high end sets the
servo's headroom at ss, 70 C.

Because the lines are tenfold mirrors of 50 nA copies of the master, each carries ten times
the copy's noise power into the core, and every line is filtered. At ff, 70 C most of that
noise is the master's channel and gate-current noise, not its flicker, so a larger master
current rather than more gate area lowers it (attempt 1 of the revision of commit 13fed47,
noise below):

.. list-table::
   :header-rows: 1

   * - line
     - filter
     - reason
   * - nbias
     - subthreshold NMOS pseudo-resistor biased at about 0.1 nA into 97 pF (six units taken
       from the pbias filter)
     - three times the first cut's capacitance and a third of its bias, for a lower corner.
       At ff, 70 C the gates of Ib leak 0.38 nA through it (26 mV across it, operating point
       of the noise deck at fast, 15 uA, schematic), which lowers its resistance, so about
       100 pA of the raw line's noise still reaches the input there
   * - pbias
     - rppd of 40 MOhm (400 segments) over an n-well on vdd, into 65 pF to vdd, corner near
       75 Hz at ff, 70 C
     - the four load gates leak 0.29 nA at ff, 70 C (0.58 mV across the 2 MOhm of the
       previous revision, same operating point), which a pseudo-resistor would turn into tens
       of mV; 40 MOhm moves pbias by about 11 mV there and 5 mV at typical
   * - vb_fvf
     - rhigh of 132 MOhm at 27 C (245 segments of 0.5 um by 200 um) into 150 pF, corner near
       8 Hz
     - any voltage on ``vb_fvf`` reaches ``out`` one to one. M1's gate leaks up to 0.2 nA into
       this node, which a pseudo-resistor biased at 0.1 nA did not carry at 0 C; the linear
       resistor turns it into 19 to 25 mV at ff
   * - vref
     - pseudo-resistor (3 nA bias) into 115 pF
     - the same for ``vref`` inside the servo's band

The nbias, vb_fvf and vref filters are bypassed while the timer runs. The disable pull on the
filtered nbias node is one thick-oxide sg13_hv_nmos 0.3u/1u. Every sg13_lv NMOS leaks about a
nA at ff, 70 C whatever its width (1.4 to 2.4 nA at 0.35 V for 0.15u to 2u wide devices, a
device bench of the kit's models run by hand), and the stacked 0.15u/4u pull of the previous
revision leaked 0.88 nA, which pulled nbias 50 mV below nbias_raw and put its shot noise on
the filtered node. The thick-oxide device leaks 0.14 pA there and still sinks 2.9 uA at ss,
0 C with 1.08 V on its gate.

The timer is two ramps charged with 2 nA each and compared with the level. The shorter one
releases the filter bypass at two thirds of the window, the longer one ends ``acquire``. Each
comparator's latch nodes carry cap_cmim, 200 fF on ``trip`` and 400 fF on ``hold``, which
slow the latch's flip (design failures, below: the stalls at the logic edges). The bias
schematic is written by ``xschem/bias_gen_sch.py`` from its device table.

Noise
-----

The noise bench prints the input-referred share of each block and of the eight largest
sources (each source's output density over the magnitude of Zt, integrated from 100 Hz to 10 kHz). The
figures below come from the noise bench in the CI run of commit 78fa16d, with the core extracted and the bias
generator and servo as schematics.

.. list-table:: Input-referred noise, pA rms, 100 Hz to 10 kHz
   :header-rows: 1

   * - corner, current
     - total
     - bias_gen
     - dc_servo
     - core
   * - typ, 5 uA
     - 220
     - 65
     - 170
     - 123
   * - typ, 15 uA
     - 262
     - 77
     - 198
     - 153
   * - slow, 5 uA
     - 191
     - 45
     - 147
     - 113
   * - slow, 15 uA
     - 226
     - 52
     - 168
     - 142
   * - fast, 5 uA
     - 287
     - 118
     - 223
     - 138
   * - fast, 15 uA
     - 348
     - 144
     - 267
     - 170

The row is met at typical and slow and missed at the fast corner, where the largest sources
are the servo PMOS (126 pA), M1 (119), Rs (114) and the proportional OTA's loads (98 and 96).
The supply-rejection changes took the worst figure from 359 to 348 pA (noise run by hand on
commit 060db29, and the CI run of commit 78fa16d). About a third of that noise power came off
the followers at eight units (79 and 78 pA before, 71 and 69 pA after) and about a quarter off the
bias lines (150 to 144 pA). Before the bias-generator change of attempt 1
below the range was 201 to 381 pA (the CI run of that revision). Earlier, at fast and 15 uA, the bias lines were quietened one at a time with 1 F from the line to its AC ground in
the noise deck (run by hand, schematic): that took 151 pA off with ``vref``, 115 with nbias,
100 with pbias and 89 with ``vb_fvf``. With the bias lines noiseless the total would still have
been sqrt(267^2 + 173^2) = 318 pA, so the row needs the servo's own share down as well. The changes before the revision of
commit 13fed47:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - figure (worst, 15 uA)
   * - first cut
     - bias lines mirrored tenfold from a 50 nA master, nbias filtered, first-order servo
     - 351 to 760 pA (the first cut's sign-off run)
   * - 1
     - type-2 servo, bias unchanged (``signoff sim ... --out build/sim/rev3``)
     - 352 to 774 pA; the servo's share rose from 240 to 267 pA at fast
   * - 2
     - ratio-1 masters for Ib (0.8 uA, degenerated by 0.09 V) and the load, M1 80u/5u,
       load units 20u/4u, pseudo-resistor filters at 0.4 to 0.6 nA
     - 207 to 388 pA with the first-order servo; with the type-2 servo no DC operating point
       at the fast corner, so it was taken back (see below)
   * - 3
     - pbias RC filter, larger nbias, vb_fvf and vref filters, a stacked long disable pull on
       nbias, Ib of four units
     - 230 to 428 pA (the previous revision's sign-off run)
   * - 4
     - a thick-oxide disable pull on nbias and 10 MOhm in the pbias filter,
       with the load units at 8u/8u and the cascode levels of the saturation margins below
     - 201 to 381 pA; the bias share at fast and 15 uA fell from 287 to 210 pA

A further change was tried and not kept: 400 um2 low-gm/I loads in the servo OTA and four
times the follower current cut the servo's share at fast from 266 to 237 pA (401 pA in all),
but moved the offset at fast and 5 uA to -5.9 mV. The remaining floors are the servo's Rs
(thermal, 4kT I / V at 0.2 V) and PMOS, M1's flicker, the gate leakage of Ib through the nbias
filter at 70 C, and the ``vref`` filter, whose 3 nA bias keeps the servo's input leakage from
moving ``vref``.

Attempts of the revision of commit 13fed47, each with its runs (``signoff sim`` at fast and 15 uA unless
named, extracted core):

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - figure
   * - 1, kept
     - bias generator: master four times (200 nA), level network and M1 replica at twice the
       current, nbias filter capacitance taken from the pbias filter (no new capacitance),
       pbias filter 40 MOhm
     - 381 to 354 pA; bias lines other than ``vref`` 147 to 81 pA, bias share 210 to 146 pA;
       bias generator 0.84 uA at typical; vcasn +20 mV and vcasp -28 mV at fast (more drain
       room for M2, M3 and the load), levels within 2 mV at typical and slow
   * - 2, not kept
     - servo idle loop four times slower by current: both tails a quarter unit (four units in
       series), the integral OTA's outputs mirrored 4:1, so its gm falls as the square of
       the proportional one; thick-oxide return mirror (MNR1, MNO1 0.3u/50u) so that it stays
       saturated at a quarter of the current; MG2 0.15u/60u (9 um2 of gate) over MG2D
     - with attempt 1: 172 to 278 pA at every corner and both currents; crossover 15 to 35 Hz,
       low corner 14 to 29 Hz, margin 81 to 86 deg, f_z / f_c 0.08 to 0.23, offset -2.0 to
       +0.2 mV. Start-up with the landed boost (97 times the quarter tail): typical settles in
       1.9 ms, but at fast the boost falls with about 20 ms and ``out`` is 14.5 mV off at
       60 ms (settle 87 ms), and at slow the transient stalls with 'timestep too small'
   * - 3, not kept
     - attempt 2 with a two-level release: switched itail banks for ``acquire`` (thick-oxide
       switches, 24 units proportional, 28 units or about 1 uA integral) and two release
       nodes held at a replica level of 0.75 and 3.75 units, ramped down at equal currents
       on 29 and 15 pF, so that the integral excess falls as the square of the proportional
     - with the 28-unit integral bank the integrator has not taken up the gate leakage when
       ``acquire`` ends, and ``out`` is 28 mV (typical) to 123 mV (fast) off at 8 ms; with the
       1 uA bank, and again with the banks' switch gates slowed to 0.5 ms, the power-up
       transients stall with 'timestep too small' at the edge of ``acquire`` at fast and at
       typical with bcs passives

The thick-oxide MS was weighed with a DC sweep of the devices alone at ss, 0 C: at Vsg 0.55 V
the 1000 um sg13_lv_pmos carries 23 uA and a 4000 um sg13_hv_pmos 2.4 uA, and the thick-oxide
device needs about 0.62 V for the 18 uA of the slow corner, about 70 mV more at four times the
width, which the servo gate (0.26 V at slow) does not have. It also leaves MG2 no gate current
to carry, so the zero would need a bias of its own. It was not built. A thick-oxide MG2
(0.3u/200u or 1u/10u, sg13_hv_nmos) removes its gate current from the integrator and gave
0.65 mV of offset at fast, but no operating point solved at typical and slow, even from nearby
nodesets, so attempt 2 kept a short sg13_lv MG2.

Attempt 2 meets the noise row at every corner, and the revised plan's release (about 60 Hz at
20 ms, then falling about as e^(-t/66 ms)) is what its start-up needs. Attempt 3 built that
release but handed the integrator over too late or stalled the simulator, so that revision
kept the landed servo, and the noise row stays open with attempts 2 and 3 recorded (348 pA at
fast and 15 uA since the supply-rejection changes).

Saturation margins
------------------

On the schematics the idle bench printed Vds - vdsat of M2, M3 and the load units at rest
and the thd bench the least value over the 1 uA peak signal; the figures below, up to the
last paragraph, come from those runs. Since the core is simulated as extracted, whose devices
are renumbered, both benches print each group's least Vds from the nets instead
(``headroom_m2_mv``, ``headroom_m3_mv``, ``headroom_load_mv``). The sign-off run of this
revision (extracted core) gives at the 1 uA peaks 271 to 304 mV for M2, 265 to 298 mV for M3
and 199 to 229 mV (Vsd) for the load units, lowest at slow, and at ff, 1.08 V, 70 C 303, 297
and 225 mV. At rest (idle bench) they are 282 to 314, 280 to 312 and 200 to 229 mV, the levels
that the schematic gave (0.28 to 0.31 V and 0.20 to 0.23 V below), so the vdsat figures of the
schematic runs below are taken to hold for the drawn core; no extracted run prints vdsat. The
previous revision had the load units in triode by
85 to 119 mV and M2 and M3 at -41 to +14 mV at the peaks. Its operating point at ss, 1.08 V,
0 C and 15 uA (the idle deck's operating point, run by hand, schematic) had the 2u/20u load
units at Vsd 0.171 V against vdsat 0.257 V and M2 at 0.173 V against 0.159 V; at ff, 1.32 V,
70 C the load had 0.200 against 0.317 V and M2 0.198 against 0.199 V. Three changes fixed it:

- load units 8u/8u (W/L 1) for a vdsat of 0.13 to 0.16 V, and the pbias stack of ten 8u/8u
  devices so that it still copies one unit's density;
- vcasn's PTAT drop raised by 60/35 (60 rppd segments in place of 35), which puts M2 and M3
  at 0.28 to 0.31 V against a vdsat of 0.16 to 0.21 V at rest;
- vcasp's drop raised by 42/35, which gives the load units 0.20 to 0.23 V against 0.13 to
  0.16 V (ss, 1.08 V, 0 C to ff, 1.32 V, 70 C at 15 uA, the idle deck's operating point run by
  hand, schematic).

The sign-off run of the revision that made these changes (schematic) gave at rest 103 to 119 mV for M2, 101 to 118 mV for M3
and 69 to 75 mV for the load units, and at the signal peaks 74 to 91, 68 to 85 and 69 to 74 mV;
at ff, 1.08 V, 70 C and 15 uA 74, 68 and 66 mV. The benches do not print the cascodes. At
rest and 15 uA (the idle deck's operating point, run by hand, schematic) the load cascode has
0.27 V against 0.10 V of vdsat at ss, 1.08 V, 0 C, and the M3 cascode 0.27 V against 0.13 V at
ff, 1.32 V, 70 C. Less the output peak (0.11 V at wcs Rf, 0.09 V at bcs), that leaves the
load cascode about 55 mV and the M3 cascode about 45 mV at the peaks, an estimate, not a
simulated figure. The power at typical rose from 4.34 to 4.81 uW.

Operating points
----------------

ngspice falls back to a transient for an operating point that its gmin and source stepping
do not solve, even without an ``optran`` command, and that state is not the DC solution (the
JFET gate settles with 33 ms and the filtered bias lines over seconds). Every deck therefore
sets ``optran 1 1 1 0 0 0``, so an operating point that does not converge at DC ends the run
and the row reports no value. The sign-off configuration adds ``gminsteps=100 gminfactor=3``
to every run: with the quieter bias lines, gmin stepping at its default step did not converge
at the slow corner with 15 uA, and with these options every corner and crossing of the
nominal circuit solves at DC. The start-up decks solve their reference at reltol 1e-3 and
run their transients at 1e-4, with a 1 us step limit until the timer is done and ngspice's
own step control after it (the design failure on longer start-up runs below).

Every deck that solves the preamplifier's operating point starts Newton from nodesets:
``benches/nodeset_preamp.inc`` for the decks built on ``preamp`` and
``benches/nodeset_blocks.inc`` for the stability bench, which wires the blocks itself. Both
are written by ``tools/nodeset.py`` from the state bench, which solves the operating point at
10 uA at each sign-off corner and at each of the twelve crossings below. From zero, gmin and
source stepping no longer solved every corner once the bias generator's master was quadrupled
(the integral OTA's outputs carry about 0.1 nA at slow, less than what gmin stepping adds to
its node). So the state bench starts Newton from the end of a 2.5 ms power-up transient at the
same corner (the power-up bench, which stops ahead of the bypass and ``acquire`` edges) and
reaches the operating point by a DC sweep of a conductance from the integrating node to a
target voltage, from 100 nS down to zero, each point starting from the one before. Its last
point, at zero conductance, is the circuit's own operating point, and ``tools/nodeset.py``
checks that the sweep ended there. Where a sweep does not converge the tool tries other
targets (0.5, 0.6, 0.45, 0.65 and 0.4 V); for the circuit of commit 78fa16d ss at 0 C needed 0.6 V
at both supplies. Both benches live in the scratch configuration, not in the sign-off. A deck picks the set by its ``crossing`` parameter. At its default of 0 the supply
picks one of the three sign-off corners, and 1 to 12 pick a crossing's own set:

.. list-table::
   :header-rows: 1

   * - ``crossing``
     - transistors
     - supply (V)
     - temperature (C)
     - resistors and capacitors
   * - 0
     - the sign-off corner of the supply
     - 1.08, 1.2 or 1.32
     -
     -
   * - 1
     - ff
     - 1.08
     - 70
     - bcs
   * - 2
     - ss
     - 1.32
     - 0
     - wcs
   * - 3
     - tt
     - 1.2
     - 27
     - wcs
   * - 4
     - tt
     - 1.2
     - 27
     - bcs
   * - 5, 6
     - tt
     - 1.08
     - 0, 70
     - typical
   * - 7, 8
     - tt
     - 1.32
     - 0, 70
     - typical
   * - 9
     - ss
     - 1.08
     - 70
     - wcs
   * - 10
     - ss
     - 1.32
     - 70
     - wcs
   * - 11, 12
     - ff
     - 1.08, 1.32
     - 0
     - bcs

A deck's ``.if`` sees the supply and the row's parameters but not the process or the
temperature, so a run at a crossing must name it. Without ``crossing`` it starts from the
state of the sign-off corner with the same supply. The row thd_fast_low_supply sets
``crossing = 1``, and each supply-rejection row at a crossing of supply and temperature sets
its own number. The include holds the default and a copy of the parameter,
``nodeset_crossing``, which the ``.if`` lines read, because signoff counts a row's parameter as
used only where it stands in braces and ``.if`` takes none. ``tests/test_nodeset.py`` runs both
include files in ngspice with the parameters appended after the deck, as signoff appends
them, and checks that each case keeps exactly its own set. A nodeset is released after the
first iterations, so the solution is the deck's own.
The start-up decks carry none, since their transients start from vdd = 0. The restart deck
carries them since the core is drawn (the design failure on the restart reference below), and
its transient starts from its own operating point.

The nodesets are there for the type-2 servo. Its integrating node sits behind two
integrators, and from zero gmin and source stepping found no operating point for 7 to 10 of
the 20 slow mismatch samples and at ss, 1.32 V, 0 C. On one such sample (slow, seed 4, idle
deck's operating point run by hand, schematic): with the integrating node held by a source,
the circuit solved and ``out`` - ``vref`` fell smoothly from +13 mV to -21 mV as the node went
from 0.3 to 0.9 V, so the loop has one solution there; a nodeset on that node alone, at any
value from 0.3 to 0.7 V, did not help; nodesets of the servo alone, of the bias generator alone
or of both without the top-level nodes did not either, and the bias generator's part that
mattered was its stacks of ten in series and its timer. Nodesets of every node from the
nominal operating point at 10 uA at the same supply solved, in the revision before the
saturation-margin changes below, all 20 slow samples at 15 uA, six at 5 uA, four each at
typical and fast, the nominal corners at both currents and both supply crossings (44 of 44
operating points of the idle deck, run by hand). With the circuit of commit 78fa16d its CI
run solves every corner and all 60 samples of each mismatch row, and every crossing solves
from its own set (crossings below). A run started from the nodesets takes a few Newton steps, so
those runs are also shorter.

Crossings and mismatch
----------------------

``make crossings`` (``tools/crossings.py``) runs each block's shortest benches (idle, ac,
stability and thd) at the twelve crossings that the three corners miss (the table of
operating points above), at 5 and 15 uA, each from its own nodesets. The crossings need
corners of their own, so ``tools/nodeset.py`` writes them into a scratch configuration,
``build/crossings.toml``, which includes ``signoff/preamp.toml`` and is not committed. Each case
is one ``signoff sim`` of that configuration with ``vdd``, ``crossing`` and ``imic`` given on
the command line, and a run that gives no figures is printed as failed and fails the target.
The figures below come from that target on the circuit of commit 78fa16d (run by hand before
its CI run), on the extracted core (bias generator and servo as schematics). Every one of the
96 runs solved.

.. list-table::
   :header-rows: 1

   * - crossing (transistors, supply, temperature, passives)
     - transimpedance (dBOhm)
     - low, high corner
     - THD (%)
     - offset (mV)
     - least margins at fb, y, servo (deg)
     - servo crossover (Hz), f_z / f_c
   * - ff, 1.08 V, 70 C, bcs
     - 99.1
     - 79 to 92 Hz, 162 to 215 kHz
     - 0.22 to 0.28
     - -2.8 to -1.5
     - 72.7, 58.0, 77.6
     - 96 to 117, 0.22 to 0.25
   * - ss, 1.32 V, 0 C, wcs
     - 100.8
     - 54 to 60 Hz, 106 to 158 kHz
     - 0.18 to 0.21
     - -1.1 to -0.4
     - 78.6, 65.1, 83.2
     - 58 to 68, 0.09 to 0.12
   * - tt, 1.2 V, 27 C, wcs
     - 100.8
     - 50 to 56 Hz, 100 to 152 kHz
     - 0.17 to 0.20
     - -1.9 to -1.0
     - 78.5, 64.9, 79.3
     - 58 to 69, 0.16 to 0.20
   * - tt, 1.2 V, 27 C, bcs
     - 99.1
     - 73 to 84 Hz, 172 to 226 kHz
     - 0.21 to 0.26
     - -1.6 to -1.0
     - 73.0, 58.4, 80.9
     - 84 to 100, 0.14 to 0.17
   * - tt, 1.08 V, 0 C
     - 99.9
     - 59 to 66 Hz, 131 to 186 kHz
     - 0.20 to 0.24
     - -1.4 to -0.7
     - 76.2, 62.2, 79.3
     - 69 to 81, 0.16 to 0.20
   * - tt, 1.08 V, 70 C
     - 100.0
     - 60 to 70 Hz, 128 to 184 kHz
     - 0.17 to 0.21
     - -2.1 to -1.3
     - 75.7, 61.5, 79.6
     - 71 to 85, 0.16 to 0.20
   * - tt, 1.32 V, 0 C
     - 99.9
     - 61 to 69 Hz, 132 to 186 kHz
     - 0.20 to 0.24
     - -1.5 to -0.8
     - 76.2, 62.2, 80.7
     - 70 to 82, 0.13 to 0.17
   * - tt, 1.32 V, 70 C
     - 100.0
     - 63 to 73 Hz, 130 to 184 kHz
     - 0.17 to 0.21
     - -2.3 to -1.4
     - 75.6, 61.5, 81.0
     - 71 to 86, 0.14 to 0.17
   * - ss, 1.08 V, 70 C, wcs
     - 100.9
     - 52 to 58 Hz, 98 to 156 kHz
     - 0.15 to 0.18
     - -1.5 to -0.6
     - 78.1, 64.5, 82.0
     - 58 to 68, 0.11 to 0.15
   * - ss, 1.32 V, 70 C, wcs
     - 100.9
     - 54 to 62 Hz, 104 to 156 kHz
     - 0.15 to 0.19
     - -1.6 to -0.8
     - 78.1, 64.4, 83.3
     - 59 to 70, 0.10 to 0.12
   * - ff, 1.08 V, 0 C, bcs
     - 99.0
     - 64 to 73 Hz, 161 to 216 kHz
     - 0.22 to 0.26
     - -1.8 to -1.0
     - 73.4, 58.8, 74.4
     - 83 to 99, 0.26 to 0.30
   * - ff, 1.32 V, 0 C, bcs
     - 99.0
     - 67 to 77 Hz, 162 to 216 kHz
     - 0.22 to 0.27
     - -2.1 to -1.2
     - 73.4, 58.8, 76.7
     - 83 to 99, 0.21 to 0.26

Every figure holds the limit of its row at the corners but one: at ff, 1.08 V, 0 C and 15 uA
the servo's zero sits at 0.302 of its crossover, against the 0.3 that the zero-ratio rows
hold at the corners and at crossings 1 and 2, with 74.4 degrees of servo margin. Before the
supply-rejection changes that crossing had no working servo at all (``mic`` 0.3 V high, MS in
triode). The rows output_offset_fast_low_supply, servo_zero_ratio_fast_low_supply and
servo_zero_ratio_slow_high_supply hold the first two crossings in every sign-off run, each
passing its own ``crossing`` in ``at``, and the supply-rejection rows hold crossings 1, 2 and
5 to 12 (supply rejection below). The ff, 1.08 V, 70 C case is kept as the row
thd_fast_low_supply. Its saturation margins at the peaks were 74 mV (M2), 68 mV (M3) and
66 mV (load) on the schematics, and on the extracted core the least drain voltages there are
319 mV (M2), 312 mV (M3) and 250 mV (load) in the CI run of commit 78fa16d. ss, 1.32 V, 0 C
found no DC operating point at 5 uA and in the stability bench while its decks took the fast
corner's nodesets (design failures below). From its own state every run there solves.

Mismatch (the CI run of commit e4ada31, 20 samples at each corner, extracted core): every
sample solves at DC. The small-signal transimpedance spans 99.10 to 100.79 dBOhm over the 60
ac samples, and the output offset at 15 uA -9.5 to +5.4 mV over the 60 idle samples (sigma
3.0 mV at fast). Each sample draws its devices in netlist order, and the timer's four
cap_cmim draw their own mismatch, so the samples are another draw than before them: the same
idle bench at fast with 10 fF in place of the plates gives -4.8 to +3.0 mV (sigma 2.2 mV),
its worst the -4.85 mV of fast sample 11 that was the worst of the CI run of commit 78fa16d
(``signoff sim`` of the idle bench with sign-off's seed, schematic bias generator). In an
earlier revision THD was run once at the two worst offset samples of that time, with the thd
deck of the sign-off run and the mismatch header of the sample (run by hand, schematic): fast
sample 11 (-7.3 mV) gave 0.29 % against 0.30 % nominal, with margins of 70 (M2), 58 (M3) and
66 mV (load) at the peaks, and slow sample 13 (+3.9 mV) 0.23 % against 0.25 %.

Supply rejection
----------------

The supply reaches ``out`` by three paths, which we find by feeding each block's ``vdd`` pin
from a source of its own (the three responses add up to the whole) and by breaking the servo
loop at ``sense`` with 1 GH and 1 F. The capsule gives about 2 V/V at ``out`` at 5 uA and 8 V/V
at 15 uA, so 36 dB allows 32 and 130 mV/V.

- The output load. Its gates sit on pbias, which reaches them through 40 MOhm of rppd into
  65 pF to vdd. The core's supply pin alone and the bias generator's alone each give about
  0.6 V/V at ``out``, and they cancel as far as pbias follows vdd. Over the substrate the
  filter strips carry about 5 pF to vss, pbias followed only 0.94 of the ripple, and the
  rest gave 33 to 38 dB at 5 uA. Over an n-well on vdd pbias follows within 0.05 %, and the
  load no longer shows.
- The servo's output resistance. MS carries the microphone current and 1.7 uA with its gate
  held to vdd by CI, so ripple reaches ``mic`` through its output resistance: 0.12 uA/V at
  typical and fast with 5 uA, and 1 uA/V at ss, 1.08 V, 70 C and 15 uA, where ``mic`` is at the
  top of its range and MS keeps 0.13 V of Vsd. There it sets the least figure, 37.5 dB.
- Currents into the servo gate. CI integrates any ripple current into ``servo_gate``, and the
  loop turns it into an input error of that current over a_f gm_p (about 50 nS). MS's own gate
  current changes 2.3 nA per volt of its Vds at ff, 70 C (a device sweep of the kit's model,
  1000 um wide, the same at lengths of 0.5 to 2 um), which sets the figure at ff and 5 uA (38.2 and
  38.4 dB at 1.08 V). The subthreshold leak of MOFF, whose gate is ``en``, cancels part of it
  while ``en`` is quiet. With MIS in triode at ss, 70 C, 13 nA/V came through MIS and MLO
  before the servo's pair and followers were changed.

All three paths were found at the crossings of supply and temperature, not at the corners,
where the least figure had been 36.2 dB because at ff, 1.32 V, 70 C the servo's path happened
to cancel part of the load's. The supply-rejection rows at those crossings (CI run of commit
78fa16d, extracted core):

.. list-table::
   :header-rows: 1

   * - transistors
     - 1.08 V, 0 C
     - 1.08 V, 70 C
     - 1.32 V, 0 C
     - 1.32 V, 70 C
   * - tt, typical passives
     - 45.1 to 48.0
     - 44.2 to 44.3
     - 48.0 to 52.5
     - 48.1 to 51.9
   * - ss, wcs passives
     - 45.5 to 46.8 (slow corner)
     - 37.5 to 45.2
     - 49.8 to 54.1
     - 49.3 to 53.4
   * - ff, bcs passives
     - 38.2 to 43.9
     - 38.4 to 43.3
     - 42.4 to 44.6
     - 44.1 to 46.4 (fast corner)

Figures are dB, gain-normalised, the least from 100 Hz to 10 kHz over 5 and 15 uA. The
typical corner (1.2 V, 27 C) gives 46.1 to 50.4 dB. The figures hold with ``en`` on a
quiet source, as the bench drives it.

Layout of the core
------------------

``tia_core`` is drawn by ``layout/tia_core.tcl``, one Magic script that places the kit's own
devices (``magic::gencell`` on ``sg13g2::sg13_lv_nmos``, ``sg13_lv_pmos``, ``rppd`` and
``cap_cmim``) and wires them with paint and single-cut vias. ``make layout`` runs it and then
``tools/extblock.py``, which adds the EXTBlock layer over the rppd strips that Magic's GDS
lacks. The picture ``doc/tia_core_layout.png`` is made from that GDS by ``make layout-png``.
DRC (the kit's KLayout deck, with LU.b and the wide-metal rules M1.e, M1.f and Mn.e), LVS
(Magic and Netgen) and the extraction are signoff's; the project writes no checker of its own
for them. The extraction is capacitance only.

Floorplan, left to right (178.7 um by 62.1 um over all; 11,135 um2 by
signoff's figure):

- Cc: four 28.85 um cap_cmim units in a 2 by 2 array, 5 pF in all. The kit's Magic device
  stops at 30 um a side, so the 57.7 um square of the first schematic is four units in the
  schematic too (``m=4``), which keeps the area. Bottom plates (Metal5) are ``y_gate``, top
  plates (TopMetal1) ``out``; each set is joined across the 2 um gaps.
- The mirror array: one row of seven columns at a 6 um pitch, D M3A M3B M2 M3C M3D D, each a
  2u/16u unit turned so that its length runs up the row, with its 4u/1u cascode straight
  above it in the same orientation. The four M3 units sit two on each side of M2, so a
  linear gradient along the row moves M2 and the mean of M3 alike. The unit gates are
  joined by Metal2 straps between the columns, the four n3 drains by a Metal3 strap between
  the rows (M2's n2 riser passes under it), the cascode gates (``vcasn``) by straps between
  the cascodes. The dummies have gate, source and drain on ``vss``.
- Ib: four 1u/20u in one row (MIb2, MIb, MIb3, MIb4), with ``ib_mid`` joined over the top
  and ``y`` taken from the bottom of the middle two.
- The PMOS load above the mirror: one row of six columns at an 11 um pitch, D L1 L2 L3 L4 D,
  8u/8u units with their 4u/1u cascodes below them, next to ``out``; one n-well with an n+
  tie rail on ``vdd`` along its top.
- M1 (40u/10u) in its own n-well, with the kit's guard ring as its tie, strapped to its
  source on ``mic``.
- Rf: fourteen 1u by 40.25u rppd strips at a 1.48 um pitch from one device call. Strips 1 to
  12 are joined in series by Metal1 links at alternate ends (483 um in all, the schematic's
  length); strips 0 and 13 are dummies, both ends on ``vss``, so that every working strip
  has a neighbour on each side. The kit's rppd model adds about 35 Ohm per head, so twelve
  strips carry about 0.8 kOhm more than one of 483 um, 0.05 dB of transimpedance.

Substrate ties: a p+ rail under and over the NMOS rows and p+ strips at both ends of them,
so no n+ diffusion is more than 20 um from a tie (LU.b), and p+ strips beside Rf for its
dummies. Wide metal (the Cc plates, the tie rails, the gate straps) is spaced generously
from other metal of its layer, 0.6 um or more for the Cc plates; signoff's drc with the kit's
deck finds no M1.e, M1.f or Mn.e violation (the CI run of commit 78fa16d).

Two nets leave the core in two pins each, which the level above joins: ``fb`` meets ``mic``
(Rf's far end, as before), and ``y_gate`` (the unit gates and Cc) meets ``y`` (Ib and M1's
drains, where the servo acts). The stability bench breaks the FVF loop between them, as it
broke it between fvf_sense and current_amp on the schematics. ``y``, ``y_gate``, ``mic`` and
``out`` are Metal3 buses at fixed heights along the rows; the longest is ``out``, which runs
about 95 um from Cc's strap past the mirror to Rf's first strip.

Planted faults of the core (``signoff/tia_core.toml``): ``tests/faults/swapped_unit.patch``
puts one cut of the n3 strap on M2's column in place of M3C's, a swapped unit of the
common-centroid row, and lvs fails it. ``tests/faults/mirror_units.patch``, the circuit slip
that wires three M3 units as dummies in the schematic, was judged by the typical function row
while the rows ran on the schematics; the rows now simulate the extracted layout, which the
slip does not change, so it is judged by lvs against the drawn core. Both fail in the faults
check of the CI run of commit 78fa16d.

Extraction (Magic through signoff, capacitance only): 363.5 fF of wiring in all (signoff's
figure tia_core.wiring_fF in the CI run of commit 78fa16d; the split by net below is read from
``build/extracted/tia_core.spice`` of ``make pex`` on the same layout).
The largest are ``y_gate`` 87 fF (73 fF of it to ``vss``, mostly the Cc bottom plates over the
substrate), ``mic`` 58 fF (44 fF to ``vb_fvf`` inside M1's well), ``vb_fvf`` 49 fF, ``out``
41 fF (12 fF of it to ``y_gate``), ``pbias`` 37 fF and ``nbias`` 31 fF. The schematics had
carried estimated wire loads of 8 to 25 fF on each of these nets; they are removed now that
every row runs on the extracted core.

Real-number model
-----------------

``model/preamp_model.sv`` is the preamplifier as a system designer sees it: the microphone's
signal current in, the supply ripple in, ``out`` out. It is written as its equations, with

.. math::

   R_{m0} = R_f \frac{\alpha}{1 + \alpha}, \qquad
   \omega_c = \frac{R_{m0} G_s g_p}{C_I}, \qquad
   \omega_z = \frac{g_i}{C_{INT}}, \qquad
   \omega_l = \frac{g_l}{C_{INT}}

   R_m(s) = R_{m0} \, \frac{s (s + \omega_l)}{s^2 + (\omega_c + \omega_l) s + \omega_c (\omega_l + \omega_z)}
   \, \frac{\omega_n^2}{s^2 + 2 \zeta \omega_n s + \omega_n^2}

The first fraction is the type-2 servo's 1 / (1 + L) with L = (w_c / s)(1 + w_z / (s + w_l)),
the second the core's complex pole pair. The input-referred noise (density^2 (1 + f_c / f),
white from a seeded Gaussian source and flicker from a bank of first-order sections) is added
to the input, and out = level + v + k2 v^2 + k3 v^3 + supply gain times ripple, held between
the output floor and ceiling. Both second-order sections are bilinear transforms at the
model's step, so any step is stable. ``model/simulate.py`` runs it in Icarus and measures it
with the Fourier code of ``benches/measure.py``.

The model bench (``model/bench.py``, signoff's command bench ``model``) takes every parameter
from block runs at the corner it runs at, through the corner's header and the configured
netlist (extracted core, servo and bias generator as schematics):

.. list-table::
   :header-rows: 1

   * - parameters
     - run
   * - Rf, alpha
     - ``benches/model_core_dc.sp``: the core with every pin held at the operating point; Rf
       as the DC drop over its current, alpha as the ratio of M3's and M2's small-signal
       currents for a step on the mirror gates
   * - G_s, g_p, g_i, g_l
     - ``benches/model_servo.sp``: the servo's sense input reaches ``out`` through 1 GH and is
       driven through 1 F, so the servo is closed at DC and open in its band; the servo gate
       and its current into ``mic`` against sense, fitted from 8 to 100 Hz
   * - C_I, C_INT
     - ``benches/model_capacitors.sp``: copies of the netlist's CI and CINT lines at the corner
   * - f_n, zeta
     - the same servo deck, the core's response to a current at ``mic`` with the servo held,
       normalised at 1 kHz and fitted up to twice its -3 dB frequency
   * - floor, ceiling
     - the same deck, a slow ramp to +12 uA and one to -12 uA from the operating point; the
       level where ``out`` leaves the straight line by 10 % of its swing
   * - k2, k3
     - the sign-off thd deck (whole circuit, 1 uA peak at 1 kHz), from the second and third
       harmonics
   * - noise density, corner
     - the sign-off noise deck, fitted in shape and scaled to keep the circuit's power from
       100 Hz to 10 kHz
   * - supply gain
     - the sign-off psrr deck, ``out`` per volt of ``vdd`` at 1 kHz

It then runs the model with a 1 kHz tone and compares the model's transimpedance with the
whole circuit's from the sign-off ac deck, run by the bench itself at the same corner. No
parameter is taken from that ac run. The bench also prints the circuit's band edges from the
same run beside the model's, which no row judges.

.. list-table:: Model against the transistors at 10 uA (``make sweep``'s model bench runs,
   ``signoff sim signoff/preamp.toml model --corner typ,slow,fast``, on commit e4ada31,
   extracted core)
   :header-rows: 1

   * - corner
     - transimpedance, model and circuit (dBOhm)
     - error (dB)
     - low corner, model and circuit (Hz)
     - high corner, model and circuit (kHz)
     - THD at 1 uA, model (%)
   * - typ
     - 99.93, 99.97
     - 0.049
     - 65.5, 65.9
     - 153, 157
     - 0.21
   * - slow
     - 100.72, 100.76
     - 0.044
     - 56.4, 56.7
     - 133, 129
     - 0.20
   * - fast
     - 99.06, 99.11
     - 0.050
     - 92.1, 92.9
     - 179, 191
     - 0.27

The error of about 0.05 dB is the core's finite loop gain, which R_m0 = Rf alpha / (1 + alpha)
leaves out. The extracted parameters at typical are Rf 124.9 kOhm, alpha 3.998, G_s 57.3 uS,
g_p 41.1 nS, C_I 486 pF, f_z 11.8 Hz, f_l 0.98 Hz, f_n 122 kHz with a damping of 0.52, a white
density of 1.29 pA per root hertz with its corner at 5.6 kHz, k2 0.016 per V, k3 0.79 per V^2,
an output window of 0.144 to 0.882 V and a supply gain of 0.0136. The supply gain was 0.026
before the supply-rejection changes (CI run of commit 60f28ca); with the output load's path
gone, what remains is mostly the servo's.

Records on the model (``make sweep`` and ``make dynamic-range``, committed in
``doc/records/``, on commit e4ada31): THD at 1 kHz reaches 1 % at 2.2 uA peak at typical,
2.3 uA at slow and 2.1 uA at fast, and the dynamic range (output rms at 1 % THD over the output
noise from 100 Hz to 10 kHz) is 76.4, 77.5 and 73.3 dB. Above about 3 uA the output window clips and THD climbs
to 30 to 60 % at 10 uA. The distortion coefficients are fitted at the 1 uA peak alone, so the
sweep between 1 uA and the clipping level is an extrapolation: most of the third harmonic
comes from the servo's OTA, whose input sees the whole output swing.
The sign-off thd deck run once by hand at typical and 10 uA with a 2.154 uA peak (commit
78fa16d, extracted core) gives 0.28 % (third harmonic 0.27 %, second 0.10 %), where the model
gives 0.96 %: the
OTA saturates, so its share of the third harmonic stops growing as the square of the signal.
The model's THD above 1 uA and its full scale of about 2 uA are therefore pessimistic, and the
circuit's 1 % point lies nearer the clipping level. This is kept as a limit of the model rather
than fitted away, since the coefficients are defined at the specification's 1 uA peak.

The planted circuit fault of the model (``tests/faults/servo_tail_units.patch``) draws the
proportional OTA's tail as four itail units, as the follower bias beside it is, in place of
one. The servo's crossover rises about four times, and the model's low corner with it (285 and
339 Hz at typical and fast, with the circuit's ac low corner at 248 Hz at typical, a
``signoff sim`` of the patched copy); the row ``model_low_corner`` fails it.

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1

   * - plan
     - built
     - reason
   * - servo OTA tail below 1 nA, leakage into the integrating node below 50 pA
     - tail of about 3 nA and a type-2 loop whose second integrator supplies the leakage
     - The kit's thin-oxide PMOS tunnels through its gate: a 1000 um2 servo PMOS leaks 0.5 nA
       at typical and 1.2 nA at ff/70 C, and a device of several thousand um2 leaks tens of
       nA (operating points of dc_servo's development bench, schematic). No sg13_lv servo device that meets its flicker budget stays under 50 pA, so the
       tail must exceed the leakage. The first cut's offset of 22 to 51 mV is
       gone, because MG2 now supplies the leakage from the integral path's state.
   * - dc_servo pins vdd vss sense vref mic itail acquire en
     - ``y`` added
     - the rescue needs to know when M1 is off
   * - M1 with any finger count
     - M1 as one 40 um finger
     - the replica in bias_gen tracks M1 only at the same finger width
   * - ``out`` pulled to vss by the core when disabled
     - the pull-down sits in dc_servo, on ``sense``
     - current_amp has no ``en`` pin, and dc_servo has both ``en`` and ``sense``

Overload and a shorted microphone
---------------------------------

A hearing instrument meets sounds ten times the rated 1 uA peak every day. The overload bench
injects 10 uA peak bursts at ``mic`` (``burst`` 1: 1 kHz for 10 ms; ``burst`` 2: 50 Hz for three
cycles) from the DC operating point and prints the time from the burst's end until ``out`` stays
within 10 mV of its idle value (recovery_ms), the least ``mic`` and the shift of ``vb_fvf`` at
the end of the run (100 ms after the burst) and at its largest. The short_mic bench shorts
``mic`` to ground through 1 Ohm for 60 ms, with a bench conductance that moves from 1 pS to 1 S
over 100 us, and prints the supply current during the short and the settling after it.
``make overload-long`` runs a 20 Hz burst for 0.5 s and 1 s of noise below 50 Hz at 7 uA rms
(seeded PWL) at the three corners and both currents, outside CI. Both sign-off benches are
listed without rows: their rows come with the circuit that meets them.

.. list-table:: Overload recovery (``signoff sim`` of the overload bench on the circuit of commit
   13fed47, extracted core; not run again since)
   :header-rows: 1

   * - corner
     - recovery_ms, 1 kHz, 5 and 15 uA
     - recovery_ms, 50 Hz, 5 and 15 uA
     - vb_fvf at the end, mV (1 kHz, 50 Hz)
   * - typ
     - 43.3, 45.8
     - 32.4, 32.3
     - +27 to +56, +104 to +172
   * - slow
     - 30.7, 89.9
     - 30.4, 73.2
     - +5 to +12, +23 to +71
   * - fast
     - 15.6, 18.3
     - 6.2, 6.1
     - +2 to +10, +12 to +73

Recovery misses its 20 ms at typical and slow. ``mic`` does not collapse in these runs (it stays
at 0.58 V or above); ``out`` clips, and as the fourth review found, ``y`` collapses on the
negative peaks, so the rescue fires and pulls the servo gate. With ``mic`` shorted the supply draws 35.2 uA at slow, 51.1 uA at
typical and 71.1 uA at fast, at both currents, against the 30 uA that a hearing instrument's
battery allows; ``out`` stays defined near 0.22 to 0.24 V, and it is not back within its
band in the 40 ms after the short.

The ``vb_fvf`` shift is not rectified coupling. During the burst M1's gate current is 0.75 to
0.87 nA at typical and 1.6 to 2.1 nA at fast, against 85 and 205 pA at idle (a by-hand deck of
a 1 kHz burst at 15 uA, extracted core; the figures in this paragraph come from such runs and
from ``signoff sim`` of the overload, noise, psrr and idle benches by hand), real charge that
the pseudo-resistor (biased at 110 pA against the idle leak) returned only slowly. The linear
rhigh filter that replaced it for supply rejection (bias generator above) returns it: at
typical and 10 uA the shift at the end of the run is 1.0 mV against 26 mV before, with a
peak of 55 mV during the 1 kHz burst, and the recovery is 48.1 ms, unchanged (``signoff sim``
of the overload bench on commit 78fa16d, extracted core). In a first trial of that filter on
the circuit of commit 13fed47 the start-up deck's operating point at slow and 5 uA found no
solution; with the nodesets regenerated for the changed circuit every start-up run of the CI
run of commit 78fa16d solves.

Attempts at the overload rows in the revision of commit 60f28ca (``signoff sim`` by hand,
extracted core):

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - figure
   * - 1, not kept
     - rescue in two parts: at once while ``acquire`` runs (200 units), afterwards only after
       ``detect`` has held for 36 to 40 ms (a 0.12 nA long PMOS into 7.3 pF, two long
       inverters) with 33 units; the integrator held by ``detect``; a current limit, a 1/200
       copy of MS (ten of its 50 um fingers in series) against 38 units, lifting the servo gate
       through an NMOS
     - power-up reached the idle state at every corner, but the state bench found no operating
       point at slow (NaN node voltages from gmin stepping at typical with the first copy,
       a 2 um PMOS that carries 1/8 and not 1/500 of MS, since the narrow device conducts
       about 25 times more per width), so no nodesets and no sign-off run
   * - 2, not kept
     - the rescue only while ``acquire`` runs
     - fast recovered in 15.4 to 15.7 ms from both bursts, but the dead state became the DC
       solution at typical and slow and the 50 ms ramp never settled, as finding 22 expected
   * - 3, not kept
     - attempt 1 without the integrator hold and the limit, with a 12 ms power-up seed and
       continuation holds on the delay node and ``boost``
     - still no operating point at slow (and with the extra holds none at typical either)
   * - 4, not kept
     - the two-part rescue alone (no integrator hold, no limit), the state bench seeded by a
       150 ms power-up, through the release to the idle state, and started by a plain
       operating point
     - states at typical, slow, fast and ff, 1.08 V, 70 C, but none at ss, 1.32 V, 0 C with any
       of nine hold targets, so the crossing rows there could not run

The two-part rescue is what the overload rows need; what is missing is a way to its operating
point that the state bench can take. From the same 150 ms seed the landed servo solves at every
corner and crossing with no hold, and with the late rescue taken out Newton went from the live
seed to the dead state, so the delay logic and the two rescue paths together make the live
state hard to reach, not the seed. The rows, the limit and the planted fault stay open.

Area
----

``make area`` prints each block's area: the drawn core by signoff's LVS figure and the servo and
bias generator estimated from their netlists (gate and diffusion, resistor strips with their
heads, cap_cmim with its Metal5 margin; no wells, ties or wiring).

.. list-table:: Area of each block (``make area`` in the CI run of commit e4ada31)
   :header-rows: 1

   * - block
     - view
     - MOS (um2)
     - resistors (um2)
     - cap_cmim (um2)
     - sum (um2)
     - sum (mm2)
     - cap_cmim share
   * - tia_core
     - layout, signoff's figure
     -  
     -  
     -  
     - 11,135
     - 0.0111
     -  
   * - tia_core
     - schematic estimate
     - 1,015
     - 484
     - 3,612
     - 5,111
     - 0.0051
     - 70.7 %
   * - dc_servo
     - schematic estimate
     - 11,463
     - 723
     - 415,694
     - 427,881
     - 0.4279
     - 97.2 %
   * - bias_gen
     - schematic estimate
     - 31,350
     - 104,939
     - 325,556
     - 461,845
     - 0.4618
     - 70.5 %
   * - preamp
     - drawn core and the two estimates
     -  
     -  
     - 744,862
     - 900,861
     - 0.9009
     - 82.7 %

The MIM plates cover 0.72 mm2, four times what the kit recommends at most on a whole chip
(MIM.gR). The release cut CB from 59 to 29 pF. The supply-rejection changes added no
capacitance; the vb_fvf filter's rhigh (245 strips of 0.5 um by 200 um) adds about 34,000 um2
to the bias generator's resistors. The timer's four latch plates add 935 um2 of cap_cmim.

Design failures met on the way
------------------------------

Each entry is a failure seen in simulation, its cause and the fix.

- **Dead state found by the operating point.** With an ideal current-source servo the first
  operating point of the core had ``mic`` at 0.01 V and ``out`` at 0.14 V. Cause: the dead
  state of the second design review is a true DC solution. Fix: the rescue in dc_servo, and
  the start-up bench from vdd = 0.
- **Output load in triode.** A cascode gate 0.45 V below vdd left the load devices 0.09 V of
  Vsd, and the load carried about half its 2 uA (operating point of the idle bench, schematic). Fix: vcasp from bias_gen leaves 0.19 V across
  the unit below.
- **Servo gate leakage.** A 5000 um2 servo PMOS leaked 21 nA at ff/70 C into a node fed by a
  1 nA OTA (operating point of dc_servo's development bench, schematic). Fix: 1000 um2 in weak inversion and a 3 nA tail (see the departures above).
- **Bias-line noise.** With the bias generator in place the input noise at typical and 10 uA
  rose from 277 pA (nbias and pbias of the core driven from quiet sources at the same DC) to
  810 pA (noise bench of the first cut, schematic). Cause: the pbias and nbias lines carry about 100 uV and 60 uV rms from 100 Hz to
  10 kHz, mostly flicker of the 50 nA master mirrored up ten times into the output load and
  Ib; nbias alone adds about 630 pA, pbias about 260 pA. Fix so far: nbias passes through a
  pseudo-resistor into 22 pF, bypassed while the timer runs (385 pA at typical and 10 uA with a
  30 pA pseudo-resistor bias, about 440 pA at 15 uA with the 0.3 nA bias kept, see the next
  entry). pbias is not filtered, because the four load PMOS leak 0.1 to 1 nA through their
  gates and a filter resistor of the size needed would move their current by tens of
  percent. The noise row stays open.
- **Slow drift after the filter bypass is released.** The first start-up runs under sign-off
  had ``out`` within 10 mV from 2 ms to 20 ms and then drifting 18 mV away by 40 ms. Cause:
  ``vref``'s pseudo-resistor was biased at 30 pA, about 1 GOhm, and the servo's input leakage
  moved ``vref`` by tens of mV over seconds once the bypass opened; ``out`` follows ``vref``. The
  nbias filter at 30 pA drifted the same way. Fix: 3 nA of pseudo-resistor bias on ``vref``
  (it settles within about 1 ms and its corner is still far below the servo's band) and 0.3 nA
  on nbias. The same change let ngspice's gmin stepping find the operating point at the slow
  corner.
- **Simulator stalls at the bias timer.** Transients stopped with 'timestep too small' at the
  instant the timer latch flipped or ``acquire`` fell, with ngspice blaming the JFET. Cause: the
  latch nodes had only a few fF, so the flip was too fast for the step control. Fix: 50 to
  100 fF on the latch nodes, a 1 us step limit in the start-up benches and 1 fF (``cshunt``) on
  every node.
- **Longer start-up runs.** Run to 175 ms past their origin, the start-up and restart decks
  stopped with 'timestep too small' under any fixed step limit above 1 us (typical, 15 uA,
  copies of the sign-off decks run by hand). The 1 ms start-up stalled at 3.4 ms, where the
  bypass is released, with 12 to 50 us, the restart at 3.04 ms on the rising ``en`` with 5 and
  10 us and at 6.1 ms with 2 us, and the slow start-up at a timer latch at 20.4 ms with
  10 us. A tighter trtol or vntol, maxord 2, trapezoidal integration, more iterations, a
  larger gmin and the JFET's capacitances outside its model each moved the stall to another
  deck. Fix: each deck keeps the 1 us limit until the timer is done (12 ms, 15 ms for the
  restart, 60 ms for the slow ramp, where ``out`` slews until the ramp ends and a switch at
  35 ms stalled at 36 ms) and then resumes under ``nostepsizelimit``, which leaves the step to
  ngspice up to a fiftieth of the run. On the 60 ms start-up deck this left settle_ms at
  4.1772 ms and moved out_end_offset_mv by 1 uV, with ``out`` within 15 uV of the 1 us run
  throughout, and cut the run from 157 to 37 s. The bench fails a run whose ``acquire`` or
  bypass ends after the 1 us part, and it interpolates the settling time, since the later
  steps are milliseconds long.
- **Operating point at the slow corner.** ngspice's gmin and source stepping did not find the
  working state of bias_gen at ss/1.08 V/0 C, and its default 10 us pseudo-transient left the
  bias dead, so the JFET was off in the ac runs and supply rejection read -18 dB. Fix: the
  faster ``vref`` filter of the entry on slow drift above, after which gmin stepping converged
  at every corner at that time; the benches also carry nodesets taken from settled start-ups
  at each corner (``tools/nodeset.py``) and a 60 ms power-up transient as the last fallback.
- **Operating points found by the fallback transient.** After M2 and M3 went to 2u/16u,
  mismatch sample 9 at the slow corner gave no ac figure in the sign-off run: gmin and source
  stepping failed, and the 60 ms power-up transient that ngspice falls back to stopped with
  'timestep too small'. Looking further, 8 or 9 of the 20 slow mismatch samples, with or
  without nodesets, and the slow runs of the function, noise, distortion, idle and stability
  benches had reached their operating point only through that transient, and its end is not
  the DC solution: the JFET gate and ``vb_fvf`` were still 6 to 7 mV from their final values
  at 60 ms, and those samples gave high corners of 67 to 72 kHz, one of 7.6 kHz, against 133
  to 135 kHz for the samples solved at DC. Sample 9 solved at DC from its own transient state
  gave 134 kHz again (the sign-off deck of that sample, schematic). Ramping the supplies in
  the fallback made ngspice's following ac analyses return a loop gain of zero, so that was
  taken back. Cause: at reltol 1e-4 Newton's iterations did not settle at the slow corner; at
  1e-3 every slow sample solved at DC with no nodesets, and the distortion at slow 15 uA moved
  only from 0.338647 % to 0.338635 % (thd bench, schematic). Fix: reltol 1e-3 in the decks
  that solve an operating point; the power-up and restart benches keep 1e-4 and their
  nodesets, since their transients stalled at the ``en`` edge with 1e-3 and their reference
  operating point fell back to the transient without nodesets. The ac bench, which also runs
  the mismatch samples, carries no nodesets, since the nominal corner's state was a worse
  start for a mismatched sample than none.
- **Distortion at the fast corner.** THD reached 1.72 % at ff/1.32 V/70 C and 15 uA, with the
  second harmonic dominant, and 0.83 % at 5 uA, while typical and slow stayed between 0.23 %
  and 0.47 % (sign-off run). ``mic`` swung about 4 mV peak to peak there for a 1 uA peak
  input, and that swing reaches ``out`` one to one. Two Ib units (1 uA in M1) were tried
  first: the operating point at typical then moved to a wrong state (``mic`` near 1 V) and the
  change was taken back. Cause: with M2 and M3 at 4u/16u, ``y`` sat at 0.22 V at the fast
  corner, below the 0.24 V that Ib (1u/20u) needs, so Ib's output conductance rose to 0.28 uS
  and the gain at ``y`` fell four times. Fix: M2 and M3 at 2u/16u, which lifts ``y`` by about
  50 mV; THD at the fast corner and 15 uA fell to 0.86 % (thd bench of the first cut, schematic),
  and the sign-off run gives 0.24 to 0.86 % over the three corners and both currents.
- **Start-up at 15 uA.** After a 1 ms ramp the first cut was within 10 mV only after 37 ms
  at typical and 40 ms at slow (first cut's sign-off run, schematic). Cause: the fixed
  microphone model's gate charge, which a first-order servo at 62 to 97 Hz lags. Fix: the
  type-2 servo with a graded release of ``acquire``; 3.9 to 5.3 ms at every corner and both
  currents (that revision's sign-off run, schematic).
- **Integrator railed by its own mirrors.** The first type-2 cut held ``out`` 8 to 22 mV high
  at fast with ``integrator`` at 0.13 V. Cause: the diode sides of both output mirrors had
  Vds below 4 kT/q at ff, 70 C (0.05 V with 4u/10u NMOS), so the mirror gain was 1.4 and the
  NMOS output fell into triode. Fix: 1u/40u PMOS and 0.15u/250u NMOS mirrors.
- **Reset switch leakage.** An NMOS reset on ``integrator`` (0.15u/1u, gate at vss) leaked
  0.9 nA at ff, 70 C with 12 mV across it and held the node down (operating point of the idle
  bench). Fix: no reset; the integrator keeps its state while ``en`` is low.
- **MG2 gate leakage.** With MG2 400 um long its gate took 0.15 nA from ``integrator`` at fast,
  which left 8 mV of offset at half a unit of integral tail. Fix: 200 um, a full unit of tail
  and 88 pF to keep the zero.
- **Windup at the end of ``acquire``.** The first graded release (99 units, 2-unit limiter)
  left ``out`` up to 97 mV low at 30 ms at typical. Cause: boosted, the proportional OTA has a
  systematic output current of about 11 % of its tail (25 nA at fast), more than MG2's limit,
  so ``integrator`` ran to the rail and unwound slowly as the boost fell. Fix: 24 units of
  boost, a 10-unit limiter, and a ramp slow enough (59 pF) for the integral path to follow.
- **Start-up reference not a DC solution.** ngspice falls back to a 10 us transient when gmin
  and source stepping fail even with no ``optran`` command, and at the slow corner that gave a
  reference with ``out`` at 0 V. Fix: ``optran 1 1 1 0 0 0`` in the start-up decks, so that a
  failed operating point aborts the run, the operating point at reltol 1e-3 with
  gminsteps=100 (only then does source stepping converge at slow, 15 uA), and benches/nodeset.inc
  emptied, since the regenerated nodesets kept the idle bench at slow, 5 uA from converging.
  The restart bench's transient could not start from a DC operating point at reltol 1e-4 at
  all, so it now powers up from 0 and drops ``en`` at 60 ms.
- **Operating point at ss, 1.32 V, 0 C.** At 15 uA the idle bench's operating point failed
  there (gmin and source stepping, then the fallback transient stopped with 'timestep too
  small'). Fix: ``gminsteps=100 gminfactor=3`` in the sign-off options, and later the
  nodesets of the entry on mismatch samples below; the 5 uA runs and the stability bench
  still find no operating point there and are listed.
- **Fast corner without a DC operating point.** The bias revision of the second noise
  attempt, combined with the type-2 servo, solved no operating point at the fast corner in
  any deck, with or without nodesets from a settled power-up, with parked switch nodes and
  with gmin stepping options; gmin and source stepping ended in NaN node voltages. bias_gen
  alone solved at fast only with ``gminsteps=100 gminfactor=3`` and nodesets. Cause not
  found. Fix: the revision was taken back and the bias lines were quietened by filtering
  instead (third attempt).
- **Supply-rejection deck at fast.** Its second ac analysis solved the operating point again
  from the first one's state and did not converge. It converges with the gmin stepping
  options above.
- **Nodesets against other currents.** Nodesets taken at 10 uA from a 12 ms power-up stopped
  idle at the slow corner and 5 uA from converging. Fix at the time: only the stability bench
  kept nodesets. Superseded by the entry on mismatch samples below, whose nodesets come from
  an operating point solved at DC rather than from a power-up.
- **Restart at 15 uA.** The transient stopped with 'timestep too small' at the rising ``en``
  edge (10 us) at typical and slow. Fix: 0.1 ms edges on ``en``.
- **Slow mismatch samples without a DC operating point.** With the type-2 servo, 7 to 10 of
  the 20 slow mismatch samples (ac and idle benches) and every bench at ss, 1.32 V, 0 C found
  no operating point: gmin stepping, true gmin stepping and source stepping all failed (the
  previous revision's sign-off run and its crossings). The first cut's first-order servo had
  solved every sample, so the sign-off lost two met rows. Cause: Newton's basin around the
  solution is small once the servo's integrating node closes a loop through the bias lines;
  the loop itself has one smooth solution (the entry on operating points above). Fix: every
  deck built on ``preamp`` starts from nodesets of the nominal operating point at the same
  supply (``tools/nodeset.py``, state bench); all 60 samples of each mismatch row now solve.
  ss, 1.32 V, 0 C still failed at 5 uA and in the stability bench (next entry).
- **A crossing started from another corner's state.** At ss, 1.32 V, 0 C the 5 uA runs and
  both stability runs found no DC operating point on the schematics, and with the slow
  corner's nodesets the 5 uA case solved and the 15 uA case did not (the idle deck run by
  hand). On the extracted core the stability bench still finds none there at either current
  from the fast corner's nodesets (``signoff sim`` of idle and stability at slow with
  ``--at vdd=1.32``). Cause: the decks picked their nodesets by the supply alone, so
  that crossing started from the ff, 70 C state and ff, 1.08 V, 70 C from the ss, 0 C state.
  Fix: the state bench also solves the four crossings, and a deck's ``crossing`` parameter
  picks each one's own set (operating points above). Every run of ``make crossings`` now
  solves.
- **Load units in triode, M2 and M3 at the edge.** The load units had Vsd 0.17 to 0.20 V
  against a vdsat of 0.26 to 0.32 V (2u/20u, W/L 0.1), so ``vcasp`` and not pbias set their
  current, and M2 and M3 kept -41 to +14 mV at the 1 uA peaks (previous revision's sign-off
  run). Cause: long narrow load units chosen for noise, and a 0.19 V drop for both cascode
  levels. Fix: load units 8u/8u, vcasn's drop raised to 0.28 to 0.31 V and vcasp's to 0.20 to
  0.23 V (saturation margins above); the input noise did not rise (typical 15 uA 305 to 280 pA, with the changes of the
  next entry).
- **Disable pull leaking on the filtered nbias node.** At ff, 70 C the stacked 0.15u/4u pull
  carried 0.88 nA with its gate at 0 V (threshold 0.07 V there), which pulled nbias 50 mV
  below nbias_raw, so Ib ran low, and put 0.88 nA of shot noise on the filter (operating
  point of the noise deck at fast, 15 uA, run by hand, schematic). Cause: every sg13_lv NMOS
  leaks about a nA at ff, 70 C. Fix: a thick-oxide sg13_hv_nmos pull (0.14 pA there); the
  bias share of the noise at fast and 15 uA fell from 283 to 235 pA, and to 210 pA with the
  10 MOhm pbias filter.

- **Cc larger than the kit's Magic device.** The first layout run drew a 30 um square for
  the 57.7 um cap_cmim and printed "Capacitor width must be <= 30.0" (Magic log of ``make
  layout``). Fix: four 28.85 um units in a 2 by 2 array, ``m=4`` in the schematic.
- **Mirror gates left off ``y``.** The first LVS found two NMOS gates on a net of their own
  and ``y`` short of them: the Metal3 ``y`` bus crossed the gate straps with no cut (signoff's
  lvs of the first layout). Fix: one via2 on each of the four gate straps.
- **Dummy cascodes on a floating node.** The same LVS counted eight NMOS kinds against six:
  the two dummy cascodes had gate, source and drain on the dummy mirror units' drains, which
  nothing tied to ``vss``. Fix: the dummy mirror unit's drain strapped to its gate, which is
  on ``vss``.
- **A missing tie that no rule sees.** Left out as a trial of the planted layout fault, the
  tie rail over the cascodes did not fail LU.b: the cascodes of the middle column are 19.1 um
  from the end strips (signoff's drc of that patched copy). The rail stays, for a lower
  substrate resistance under the cascodes, and the planted layout fault is a swapped mirror
  unit, which lvs fails.
- **Device probes on the extracted core.** The idle and thd decks read Vds and vdsat of M2, M3
  and the load units by device name, and the extracted core renumbers its devices (signoff's
  note on decks). Fix: the decks read the unit drains' nets instead and print each group's
  least Vds (``headroom_*_mv``); the units' vdsat at the same points is kept from the
  schematic runs under saturation margins.

- **Restart reference on the extracted core.** The first sign-off run on the extracted core
  found no reference operating point for the restart bench at slow, 5 uA, solved from zero
  ('Too many iterations without convergence'; its 122 ms power-up transient ran regardless).
  Fix: the restart deck takes the nodesets, and with them the transient's own operating
  point at reltol 1e-4 solved at all six corner cases (tried by hand on copies of the
  sign-off decks), so the deck now starts from it, drops ``en`` at 1 ms and runs 60 ms past
  the rising edge, in 63 ms in place of 122 ms; power-up from 0 stays the start-up benches'
  part. Restart settled in 0.77 to 1.17 ms (that revision's CI run, extracted core).

- **Held core without a DC solution.** The first model bench swept the mirror gates and fb
  of the held core with ``.dc``, and the second point never converged; with the sweeps in one
  deck the first point of the second sweep failed as well (the model_core_dc deck run by
  hand at typical, extracted core). Cause: the sources that hold the pins carry differences of
  uA device currents, which Newton could not settle to the default abstol of 1 pA. Fix: one
  operating point at an abstol of 0.1 nA, Rf from its DC current, and alpha from an ac step on
  the gates at 1 mHz.
- **Servo fit biased by the integrator's leak.** Fitted as (g_p / s C_I)(1 + w_z / s), the
  model's low corner at fast was 106 Hz against the circuit's 89 Hz (the model bench at fast).
  Cause: the integrator's own output conductance puts a pole at 3.5 Hz at fast (1.1 Hz at
  typical), which lifts the real part of the servo's response well into its band. Fix: the leak
  is a model parameter (g_l, so w_l = g_l / C_INT), fitted with the others; the low corners now
  agree within 1.5 %.
- **Distortion of the core alone.** With the servo held, the core's harmonics gave
  k2 = -0.003 per V and k3 = -0.016 per V^2, a THD of about 0.02 % at 1 uA against 0.20 to
  0.30 % in the thd bench. Cause: most of the distortion at 1 kHz comes from the servo's
  subthreshold OTA, whose input sees the whole output swing. Fix: k2 and k3 from the sign-off
  thd deck on the whole circuit, with their magnitudes kept whole.
- **Noise fit without a white floor.** With the planted servo fault the input noise falls
  faster than 1/f, and the fit of the power against 1 and 1/f left a negative white level, so
  the model bench stopped at typical and fast. Fix: where that happens the white level is the
  least power in the band and the flicker is fitted to the rest.

- **Release too slow, then an excursion in the release.** The ramp of six 0.15u/100u devices on
  59 pF left the tail 1.14 (typical) and 2.85 (slow) times its idle value at the end of the
  176 ms run (CI run of commit 76346ef). A quarter of that capacitance released at 20 to 82 ms
  but moved ``out`` 18 mV at fast (settle 24 ms): the ramp of narrow devices ran 3.2 ms an
  e-fold there and 15 ms at slow, because their threshold moves with the corner. Eight 1u/200u
  devices on 15 pF released in 25 ms at slow. Eight 1u/400u on 29 pF released in 59 to 100 ms
  and settled every start-up, but the restart at slow and 15 uA left its 10 mV band for 66 ms
  (-10.9 mV at 60 ms), and on 37 pF for 77 ms. Cause: as the boost decays the integral path
  must take over the MS gate current, and the out error that drives it depends on how much of
  the integral tail is boosted. Twice the integral boost made it worse (settle 87 to 90 ms at
  slow), none held ``out`` 10 mV high for 80 ms in the start-up at slow. Fix: the integral
  boost at an eighth of the proportional one (MAI, four devices in series) on 29 pF; every
  start-up, 50 ms ramp and restart settles in 1.3 to 8.0 ms and the tail is released in 59 to
  103 ms (CI run of commit 13fed47).
- **Stalls at the logic edges.** The start-up and restart transients stopped with 'timestep too
  small' where ``acquire`` falls or ``en`` switches, at three to five of the twelve runs of each
  bench in two CI runs (commits daa1cfd and 9319bbb), and ngspice named the microphone JFET or
  ``en``, neither of which moves there. Runs by hand with the kit's own start-up file passed
  where signoff's failed, so every later trial ran with signoff's start-up file. Cause: the
  timer latch and the ``acquire`` inverter flip in well under a microsecond, and ``boost_feed``,
  a node with junctions alone, snaps to vdd when ``acquire`` opens its switch; at ngspice's
  default truncation tolerance the step ran into those edges and Newton failed. Fix: 0.2 to
  0.4 pF on the timer's latch nodes, 50 fF of wire on ``acquire`` and 20 fF on ``boost_feed``,
  trtol 1 with chgtol 1e-16 and itl4 100 in the start-up decks, and the microphone's JFET as
  its square law in a behavioural source with linear junction capacitances (the level-1
  JFET's depletion charge stalled as well). trtol 1 alone passed a restart at typical that
  every other option failed, and with all of them the 18 start-up runs and CI pass. A 0.1 pS
  rshunt also passed the edges but left the start-up deck's operating point at slow, 15 uA
  without a solution, so it was taken back.

- **Supply rejection at the crossings.** With rows at the crossings of 1.08 and 1.32 V with
  0 and 70 C, four of the ten failed (signoff run of the spec check by hand, commit abd24fe,
  extracted core): 30.5 dB at ss, 1.08 V, 70 C, 15 uA; -0.6 and 28.6 dB at ff, 1.08 V, 0 C;
  32.9 dB at ff, 1.08 V, 70 C, 5 uA; 33.4 dB at ff, 1.32 V, 0 C, 5 uA. The corners had given
  36.2 dB at the least. Cause (supply rejection above): pbias followed 0.94 of the ripple
  through the filter strips' capacitance to vss; at ff, 0 C M1's gate leak (0.14 nA) overran
  the 0.1 nA pseudo-resistor on ``vb_fvf``, so ``mic`` sat 0.3 V high and MS kept 7 mV of Vsd;
  at ss, 70 C MIS had 49 mV of Vds under the 0.33 V servo gate. Fix: the strips over an
  n-well on vdd; a 132 MOhm rhigh for the ``vb_fvf`` filter, with Rlevel_top at seven segments,
  since a filter that carries the leak left ``mic`` at 0.59 V at ff, 1.08 V, 0 C; MIS and MIR
  at 10u/40u and the followers at eight units. Every row is met there now, least 37.5 dB (CI
  run of commit 78fa16d). Tried on copies of the sign-off decks with patched netlists and not
  kept: Rs 11 % shorter (41.7 dB at ss, 70 C, but 371 pA of noise at fast, 15 uA against
  348.5); MIS and MIR at 40u/10u, which raised the tail and railed the servo at ss, 70 C; a
  thick-oxide MOFF, whose leak had cancelled part of MS's gate current (37.3 dB at fast, 5 uA,
  against 44.6).
- **Ideal capacitors as wire loads.** The timer latch nodes ``trip_a``, ``trip_b``, ``hold_a``
  and ``hold_b`` carried 200 and 400 fF as plain capacitors in the bias generator's list of
  estimated wire loads, put there against the stalls at the logic edges (above). A wire of
  such a node is 10 fF or so, so a chip built from the schematic would not have had them, and
  the area estimate took them as wiring. Fix: each is a cap_cmim of the same value (11.5 and
  16.3 um a side) beside a 10 fF wire load, and the area estimate refuses a plain capacitor
  above 50 fF, one side of the bias generator in minimum-width Metal2, so that the unit tests
  fail on such a netlist. With 10 fF alone on those nodes the startup bench ran through at
  typical and fast at both currents in a run by hand (``signoff sim``, schematic bias
  generator), acquire ending 0.14 ms earlier; the plates stay, since a flip that fast has
  stalled these transients before. In the CI run of commit e4ada31 every row holds where it
  held, with noise at 190.5 to 348.2 pA as before; the offset under mismatch is a new draw
  (mismatch, above).

Budgets the blocks miss
-----------------------

These are block budgets of the plan, not rows of the specification, and the rows they feed
are met; they are kept here so that the next revision starts from them.

- The servo passes 0.12 to 1 uA/V of supply ripple into ``mic`` against the 50 nA/V budget, an
  output resistance of 1 to 8 MOhm against 20 MOhm, the most at ss, 1.08 V, 70 C and 15 uA
  (the servo's supply alone driven, its loop broken at ``sense``, on copies of the sign-off
  psrr decks, extracted core). A cascode raised the output resistance past 200 MOhm in an
  early cut but doubled the gate leakage at the fast corner, and there is no room for one
  under ``mic`` at ss, 70 C. Supply rejection measures 37.5 to 54.1 dB against 36 dB over the
  corners and the crossings of supply and temperature (CI run of commit 78fa16d).
- ``vb_fvf`` and ``vref`` carry about 8 uV rms of noise at the fast corner against 3 uV (noise
  runs of the bias generator's development bench, schematic).
- **No operating point from zero after the bias change.** With the master quadrupled, the
  state bench found no operating point at ss from zero (gmin and source stepping failed at
  54 mV of supply), and neither did a seed from a 3 ms power-up alone at ss, 1.32 V (``signoff
  sim`` of the state bench, schematic). Cause: the integral OTA's outputs carry about 0.1 nA
  at slow, so its node loses its DC path to gmin stepping. Fix: the state bench starts from a
  2.5 ms power-up at its own corner and releases a hold on the integrating node along a DC
  sweep, trying other hold targets where a sweep fails (operating points, above).
- **Thick-oxide MG2 without an operating point.** With MG2 as sg13_hv_nmos the offset at fast
  was 0.65 mV, but typical and slow solved neither from zero nor from nodesets of a solved
  neighbouring circuit. Cause: the integrating node then meets only thick-oxide gates and
  junctions with nA currents. Fix: a short sg13_lv MG2 (0.15u/60u) over MG2D in the slower
  servo, which solved at every corner with offsets within 2 mV.
- **Integrator handed over too late.** With switched acquire banks (24 units proportional, 28
  integral) the integrator had not taken up the gate leakage and the drift when ``acquire``
  ended, and ``out`` fell 28 mV (typical) to 123 mV (fast) below its operating point at 8 ms
  (startup bench, schematic servo). Cause: the integral path's time constant during
  ``acquire`` stays near its idle 40 ms when both tails rise together. Tried: an integral bank
  of about 1 uA, which stalled the transients at the ``acquire`` edge; not kept.
- **Transient stalls at mode edges.** Power-up runs stopped with 'timestep too small' at the
  bypass or ``acquire`` edge (2.9 to 6.7 ms) or even at the first time point, moving with the
  step limit, reltol and small circuit changes. Fix so far: the start-up decks keep a 1 us
  limit through the timer, carry no nodesets, and the power-up seed stops at 2.5 ms.
