* Sneld injection switch

.subckt switch TANKP TANKN GATE VSS

* injection device
* Rests at VDD with the tank nodes dipping 0.5 V below it, so it conducts at 2f
* with no input at all. That self-conduction is in phase with the tank and pulls
* nothing, so g2 counts only the quadrature part of the switch's fundamental current
* that the input's phase controls: largest less smallest over 16 input phases, divided
* by the locked differential amplitude. The budget is g2 of 1.25 mS at ss_cold (1.0 GHz
* of input range at 150 fF needs 0.94 mS). Its mean conductance, about g2/1.6, is in the
* tank-loss budget, which must leave 0.28 V of single-ended swing at ss_hot.
* Two-micron fingers halve the drain and source strips, whose side-by-side metal put about
* 9 fF between TANKP and TANKN in the drawn core with one-micron fingers.
xinject TANKP GATE TANKN VSS sg13_lv_nmos w=44u l=0.13u ng=22  ; 60 um locked over 2.1 GHz at tt but cost the band's top on the drawn core
.ends switch
