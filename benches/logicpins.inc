* prism-tap logic pins as the tester drives them: a 50 ohm channel into the pad
.subckt logic_pin drive pin
rdrive drive pin 50
cpad pin 0 72f
.ends logic_pin
