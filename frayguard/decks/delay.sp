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

* BREAKPOINTS ONLY: a 1 mV triangle into a resistor, driving nothing
vstep step 0 pulse(0 1e-3 0 1 1 1 4 1)
rstep step 0 1k
%{sides}

* CELL UNDER TEST
%{copies}

.control
%{body}
.endc
.end
