.include sigma_pair.sp

.subckt sigma_cell in out ib vdd vss
xleft in out vdd vss sigma_pair
xright out in vdd vss sigma_pair
xcap in out cap_cmim w={10u} l=10u
.ends sigma_cell
