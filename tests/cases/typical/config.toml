# Resistor dividers for the typical target's tests: one met row, one missed row, a missed stretch
# row and a bench whose deck ngspice refuses
include = "tests/cases/typical/config.limits.toml"

[library]
reason = "resistor dividers that stand in for the amplifier's benches"

[models]
no_liberty = "resistor dividers, which have no logic"

[[bench]]
name = "half"
deck = "tests/cases/typical/half.sp"

[[bench]]
name = "third"
deck = "tests/cases/typical/third.sp"

[[bench]]
name = "broken"
deck = "tests/cases/typical/broken.sp"

[[spec]]
name = "half"
figure = "half.out_v"
min = 0.9
max = 1.1
unit = "V"
about = "middle of two equal resistors"

[[spec]]
name = "third"
figure = "third.out_v"
max = 0.5
unit = "V"
about = "lower tap of three equal resistors"

[[spec]]
name = "third_stretch"
figure = "third.out_v"
min = 1
unit = "V"
stretch = true
about = "lower tap of three equal resistors, stretch"

[[spec]]
name = "broken"
figure = "broken.out_v"
min = 0.9
unit = "V"
about = "a divider with an unknown resistor value"
