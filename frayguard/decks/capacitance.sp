* input pin capacitance of %{cell}
.lib "%{models}" tt
.include "%{aged}"
.include "%{netlist}"
.temp 25
.option gmin=1e-15
.param vdd=%{vdd} nbti=%{nbti} pbti=%{pbti} vbp=%{vbp} vbn=%{vbn}

vpvdd pvdd 0 {vdd}
vpnbti pnbti 0 {nbti}
vppbti ppbti 0 {pbti}
vpvbp pvbp 0 {vbp}
vpvbn pvbn 0 {vbn}

vpw pw 0 {vdd}
vpb pb 0 {vdd-vbp}
vnb nb 0 {vbn}
%{sources}
x0 %{nodes} %{cell}
%{loads}

.control
%{body}
.endc
.end
