* Electret microphone bench model: capsule, gate bias, JFET buffer, pin and board
* The values are fixed for every bench; imic sets the JFET's drain current.

* The JFET is a behavioural square law, not ngspice's level-1 JFET, whose Newton iterations
* stalled the start-up transients with 'timestep too small' at the edge of acquire. In
* saturation it is the level-1 law; tanh(8 Vds) gives the level-1 triode slope at Vgs = 0. The
* junction capacitances are linear, taken at Vgs = 0 and Vgd = -0.64 V.
.subckt electret_mic drain source acoustic imic=10u
ccapsule gate acoustic 2p
rbias gate source 10G
bjfet drain source i={imic/0.0625}*(v(gate,source)+0.25)^2*(1+0.02*v(drain,source))*tanh(8*v(drain,source))
cgs gate source 1p
cgd gate drain {0.3p/sqrt(1+0.64)}
cpin drain source 10p
.ends electret_mic

* Noiseless variant for .noise: the same small-signal circuit at the same bias, with the
* JFET's drain current as a noiseless behavioural source of the same law (tanh(20 Vds)
* only keeps it at zero for Vds <= 0 and is flat at the bias) and noiseless resistors.
* The junction capacitances are taken at Vgs = 0 and Vgd = -vmic.
.subckt electret_mic_quiet drain source acoustic imic=10u vmic=0.64
ccapsule gate acoustic 2p
rbias gate source 10G noisy=0
bjfet drain source i={imic/0.0625}*(v(gate,source)+0.25)^2*(1+0.02*v(drain,source))*tanh(20*v(drain,source))
cgs gate source 1p
cgd gate drain {0.3p/sqrt(1+vmic)}
cpin drain source 10p
.ends electret_mic_quiet
