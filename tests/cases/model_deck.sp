model deck reading test
.include ../../spice/opamp.spice
.include ../../spice/main_stage.spice
.include ../../benches/channel.spice
.param vdd=1.8
r1 a 0 1k
.end
