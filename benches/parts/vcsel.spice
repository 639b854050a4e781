* current through the vcsel is v(x.jn, cathode) / 50

.subckt vcsel anode cathode
d1 anode jn vcsel_junction area=0.44
cj anode jn 250f
rs jn cathode 50

* 1.0 ma at 1.500 v and 4.3 ohm at 6 ma, both at 25 c. ngspice raises any is
* below 1e-28 to 1e-28, so the 4.4e-29 needed is reached through area.
* eg and xti give a threshold that falls 0.34 mv/k, as a gaas vcsel does,
* where silicon defaults would make it rise with heat.
.model vcsel_junction d is=1e-28 n=1 rs=0 tnom=25 eg=1.6 xti=0
.ends vcsel
