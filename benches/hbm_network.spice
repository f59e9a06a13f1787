* Human body model tester, 100 pF, 1.5 kOhm, 5 uH and 2 pF stray across the pins

* The charged 100 pF and its relay are modelled as an uncharged Czap behind a
* 0 to vzap step, which gives the same currents by superposition and needs no uic.
* v(charge) - v(body) is the charge delivered over 100 pF, and v(body) is what
* remains on the real capacitor. The relay closes at delay, 0 by default.
.subckt hbm_network pin ref vzap=2000 delay=0
Vrelay charge ref PWL(0 0 100p {vzap}) td={delay}
Czap charge body 100p
Rbody body coil 1.5k
Lseries coil tip 5u

* stray capacitance and current probe
Cstray tip ref 2p
Vprobe tip pin 0
.ends hbm_network
