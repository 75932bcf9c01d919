* constant-current threshold of each device
.lib "%{models}" tt
%{include}
.temp 25
.param nbti=0 pbti=0 vbp=0 vbn=0 vdd=1.8

vgn gn 0 0
vgp gp 0 0
%{devices}

.control
%{sweeps}
.endc
.end
