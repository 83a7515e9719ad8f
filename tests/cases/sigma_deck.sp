sigma grouping bench: a cell with two pairs, a bias block and a board resistor
.include sigma_bias.sp
.param vdd=1.2
vsup vdd 0 {vdd}
xbias ib vdd 0 sigma_bias
xcell in out ib vdd 0 sigma_cell
xload out 0 0 rhigh w=0.5u l=2u
xwire out 0 cparasitic c=5f
.control
tran 1u 10u
.endc
.end
