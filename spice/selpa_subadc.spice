.subckt selpa_subadc inp inn refp refn stb h l vdd vss

* UPPER THRESHOLD
xhigh inp inn refp refn stb h hb vdd vss selpa_sacmp

* LOWER THRESHOLD
* The threshold pair is swapped, so this one trips at -150 mV.
xlow inp inn refn refp stb l lb vdd vss selpa_sacmp

.ends selpa_subadc
