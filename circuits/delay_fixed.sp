* Fixed delay
.subckt delay_fixed in out vdd vss
* a copy of the trimmed line held at code 10000
xline in out vss vss vss vss vdd vdd vss delay_line
.ends delay_fixed
