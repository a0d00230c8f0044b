* Jiaro half-channel input divider
.subckt jiaro_divider vin vcm vhalf vss
* equal arms, 20 kohm each at 260 ohm/sq; 1 um wide for matching
xtop vin vhalf vss rppd w=1u l=77.5u
xbottom vcm vhalf vss rppd w=1u l=77.5u
.ends jiaro_divider
