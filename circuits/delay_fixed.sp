* Fixed delay
.subckt delay_fixed in out vdd vss
* A copy of the trimmed line held at code 00000. The high side's gate and final driver lag the low side's
* by about 24 ps at tt (16 steps), so the fixed path gives up those steps and code 10000 meets aligned edges.
xline in out vss vss vss vss vss vdd vss delay_line
.ends delay_fixed
