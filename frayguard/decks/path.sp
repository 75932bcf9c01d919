* timed path of %{top} in %{lib} at %{corner}, launch Q %{launch_edge} for %{edge} at the capture flop's D
.lib "%{models}" tt
.include "%{aged}"
%{netlists}
.temp 25
.option gmin=1e-15
.param vdd=%{vdd} nbti=%{nbti} pbti=%{pbti} vbp=%{vbp} vbn=%{vbn}

* CORNER PARAMETERS, PRINTED BACK
vpvdd pvdd 0 {vdd}
vpnbti pnbti 0 {nbti}
vppbti ppbti 0 {pbti}
vpvbp pvbp 0 {vbp}
vpvbn pvbn 0 {vbn}

* SUPPLY AND WELLS
vpw pw 0 {vdd}
vpb pb 0 {vdd-vbp}
vnb nb 0 {vbn}

* CLOCK, LAUNCH DATA AND HELD INPUTS
%{stimulus}

* CELLS
%{instances}

* WIRES
%{wires}

* STORED BITS
%{stored}

.control
tran 1p %{stop} 0 %{step}
meas tran clock_50 when v(%{clock})=%{clock_half} rise=1
meas tran launch_50 when v(%{launch_q})=%{launch_half} %{launch_edge}=1 td=%{after}
meas tran data_50 when v(%{data})=%{data_half} %{edge}=1 td=%{after}
meas tran data_start find v(%{data}) at=%{after}
meas tran data_end find v(%{data}) at=%{stop}
meas tran p_vdd find v(pvdd) at=0
meas tran p_nbti find v(pnbti) at=0
meas tran p_pbti find v(ppbti) at=0
meas tran p_vbp find v(pvbp) at=0
meas tran p_vbn find v(pvbn) at=0
echo "@@ clock_50 = $&clock_50"
echo "@@ launch_50 = $&launch_50"
echo "@@ data_50 = $&data_50"
echo "@@ data_start = $&data_start"
echo "@@ data_end = $&data_end"
echo "@@ p_vdd = $&p_vdd"
echo "@@ p_nbti = $&p_nbti"
echo "@@ p_pbti = $&p_pbti"
echo "@@ p_vbp = $&p_vbp"
echo "@@ p_vbn = $&p_vbn"
%{pins}
.endc
.end
