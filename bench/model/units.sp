CHARM model, unit devices over temperature: one pnp, eight pnps in parallel, the resistor units
.include @HEADER@

* pnp units on a grid of emitter current, one unit and eight in parallel at each current
@PNP_UNITS@

* resistor unit of R1 to R4, and the trim units of R1 and of an R4 segment
vunit unit 0 1
xunit unit 0 0 sky130_fd_pr__res_high_po w=1 l=20
vtrim1 trim1 0 1
xtrim1 trim1 0 0 sky130_fd_pr__res_high_po w=1 l=@R1_TRIM_L@
vtrim4 trim4 0 1
xtrim4 trim4 0 0 sky130_fd_pr__res_high_po w=1 l=@R4_TRIM_L@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
dc temp -40 125 15
wrdata units_sweep.txt @PNP_NODES@ i(vunit) i(vtrim1) i(vtrim4)
dc temp 27 27 1
wrdata units_room.txt @PNP_NODES@ i(vunit) i(vtrim1) i(vtrim4)
.endc
.end
