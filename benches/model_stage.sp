* Model bench fixture: one ring stage held at its trip point, for its output noise current

vsupply vreg 0 {vcm}

* A copy with its input on its output finds the trip level, which both sources then take.
vgate gate 0 dc {vcm / 2} ac 1
vhold held 0 dc {vcm / 2}

* The output is held by vhold through vsense, so the stage's load carries no current and the
* noiseless hsense reads the short-circuit noise current as volts.
vsense output held 0
hsense sense 0 vsense 1
