* parameters, one with continuation lines
.param
+ nokit_vth = 0.4
+ nokit_tox = 4.1
.option scale=1.0u
