.subckt selpa_flash2 inp inn r650 r500 r350 stb t2 t1 t0 vdd vss

* THERMOMETER COMPARATORS
xtop inp inn r650 r350 stb t2 t2b vdd vss selpa_sacmp
* Both threshold gates sit on r500, so the pair cancels for a zero threshold and the
* quad runs at the same bias and gate load as the other comparators on the op-amp.
xmid inp inn r500 r500 stb t1 t1b vdd vss selpa_sacmp
xbot inp inn r350 r650 stb t0 t0b vdd vss selpa_sacmp

.ends selpa_flash2
