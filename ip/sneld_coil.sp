* Sneld tank coil model

* The kit has no inductor model, so the centre-tapped coil is two coupled halves.
* Differential L = 2*lhalf*(1 + k) = 432 pH. Series R gives Q = 10 at 20 GHz and
* 27 C and follows aluminium's +0.39 %/K.
.subckt sneld_coil TANKP TANKN CT VSS

* halves
lhalfp TANKP midp 144p                       ; 432 pH differential with k = 0.5, re-centres the span for the cut arrays
lhalfn midn TANKN 144p                       ; reversed so that differential currents add
kcoil lhalfp lhalfn 0.5                      ; typical of a two-turn symmetric coil
rhalfp midp CT 2.714 tc1=3.9e-3              ; Q 10 at 20 GHz: 2*pi*20G*432p/10/2
rhalfn midn CT 2.714 tc1=3.9e-3              ; as rhalfp

* substrate
csubp TANKP VSS 4f                           ; outer turn over the substrate
csubn TANKN VSS 4f                           ; as csubp
csubc CT VSS 2f                              ; centre tap

.ends sneld_coil
