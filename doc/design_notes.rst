Design notes
============

The preamplifier follows the flipped-voltage-follower current-sensing (FVFCS) transimpedance
stage of Yodtean and Thanachayanont ("A Micropower CMOS Preamplifier for Cochlear Implant
System", Section 2.1 and eq. (1)), ported to sg13_lv devices at 1.2 V, with a DC servo that
carries the microphone's bias current and a beta-multiplier bias. These notes keep the reasons
behind the sizes and every design failure met on the way, with its cause and fix.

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
     - sg13_lv_pmos 40u/10u, 4 fingers
     - 400 um2 of gate, since its flicker reaches ``out`` one to one; weak inversion at 0.5 uA
   * - Ib
     - sg13_lv_nmos 1u/20u
     - one nbias unit (0.5 uA), long and of low gm for noise
   * - M2, M3 (4 units)
     - sg13_lv_nmos 4u/16u each
     - 64 um2 each for flicker; moderate inversion near 0.5 uA, ``y`` near 0.25 V
   * - cascodes
     - sg13_lv_nmos 4u/1u, one per unit
     - same density on both sides so that M2 and M3 see the same drain voltage
   * - output load
     - 4 units of sg13_lv_pmos 2u/20u with 4u/1u cascodes
     - 2 uA, long units for low noise, cascoded for loop gain and supply rejection
   * - Cc
     - cap_cmim 57.7 um square, 5 pF
     - Miller capacitor from ``y`` to ``out`` for the combined loop
   * - Rf
     - rppd 1 um by 483 um
     - 125 kOhm including its heads; 1 um wide so its flicker stays small
