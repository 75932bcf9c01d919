* %{title}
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

* STIMULUS, REWRITTEN FOR EVERY TRANSIENT
vck ck 0 pwl(0 0 1 0)
vdt dt 0 pwl(0 0 1 0)
vrs rs 0 pwl(0 0 1 0)

* CELL UNDER TEST
vpw pw 0 {vdd}
vpb pb 0 {vdd-vbp}
vnb nb 0 {vbn}
x0 %{nodes} %{cell}
cl q 0 %{load}

* THE OTHER BIT AT REST, OVERWRITTEN BY THE HISTORY'S CLOCK EDGE IN EVERY TRANSIENT
%{initial}

.end
