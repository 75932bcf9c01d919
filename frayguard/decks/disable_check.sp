* disable delay check of %{cell} at %{corner}
.lib "%{models}" tt
.include "%{aged}"
.include "%{netlist}"
.temp 25
.option gmin=1e-15
.param vdd=%{vdd} nbti=%{nbti} pbti=%{pbti} vbp=%{vbp} vbn=%{vbn}

* SUPPLIES
vpw pw 0 {vdd}
vpb pb 0 {vdd-vbp}
vnb nb 0 {vbn}

* ONE COPY PER TABLE
%{copies}

.control
set wr_singlescale
set wr_vecnames
save %{saves}
tran %{step} %{stop} 0 %{step}
wrdata %{data} %{saves}
let rows = length(time)
echo "@@ rows = $&rows"
%{lengths}
.endc
.end
