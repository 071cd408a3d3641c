* R1 COPY FOR THE I1 READING
* I1 is read as i(vr1_copy), the current of a copy of the R1 string in the testbench. A follower
* holds the lower end of the copy at xbias.xref.nr1, so the copy sees the terminal voltages of R1
* at the corner and temperature of the run, and no nominal resistance enters the reading. R1
* itself takes no ammeter, because the cell holds no ideal element and extraction renumbers its
* devices. In a mismatch sample the copy draws its own mismatch, about 1.2 % of I1 at one sigma.
* The three units must stay equal to xr1_1 to xr1_3 in cells/bias_core.spice.
er1_copy r1_copy_end 0 xbias.xref.nr1 0 1
xr1_copy_1 vdd r1_copy_1 0 sky130_fd_pr__res_high_po_0p35 l=7.8
xr1_copy_2 r1_copy_1 r1_copy_2 0 sky130_fd_pr__res_high_po_0p35 l=7.8
xr1_copy_3 r1_copy_2 r1_copy_meter 0 sky130_fd_pr__res_high_po_0p35 l=7.8
vr1_copy r1_copy_meter r1_copy_end 0
