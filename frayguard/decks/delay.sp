* delay, transition and internal energy of %{cell}, %{arc}
.lib "%{models}" tt
.include "%{aged}"
.include "%{netlist}"
.temp 25
.option gmin=1e-15
.param vdd=%{vdd} nbti=%{nbti} pbti=%{pbti} vbp=%{vbp} vbn=%{vbn}

* CORNER PARAMETERS, PRINTED BACK AT EVERY LEVEL
vpvdd pvdd 0 {vdd}
vpnbti pnbti 0 {nbti}
vppbti ppbti 0 {pbti}
vpvbp pvbp 0 {vbp}
vpvbn pvbn 0 {vbn}

* STIMULUS
vin in 0 pwl(0 0 1 0)
%{sides}

* CELL UNDER TEST
%{copies}

.control
save %{saves}
%{body}
.endc
.end
