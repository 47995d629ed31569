* Loop capacitor arrays, written by spice/capacitors.tcl; do not edit
* One unit is cap_cmim 14.8 um square, about 0.331 pF, so every ratio is a ratio of unit counts.
* The plus plate (top metal, less parasitic) goes to the virtual-ground side.

.subckt cs1_array plus minus
xunit0 plus minus cap_cmim w=14.8u l=14.8u
xunit1 plus minus cap_cmim w=14.8u l=14.8u
xunit2 plus minus cap_cmim w=14.8u l=14.8u
xunit3 plus minus cap_cmim w=14.8u l=14.8u
xunit4 plus minus cap_cmim w=14.8u l=14.8u
xunit5 plus minus cap_cmim w=14.8u l=14.8u
xunit6 plus minus cap_cmim w=14.8u l=14.8u
xunit7 plus minus cap_cmim w=14.8u l=14.8u
xunit8 plus minus cap_cmim w=14.8u l=14.8u
xunit9 plus minus cap_cmim w=14.8u l=14.8u
xunit10 plus minus cap_cmim w=14.8u l=14.8u
xunit11 plus minus cap_cmim w=14.8u l=14.8u
.ends cs1_array

.subckt ci1_array plus minus
xunit0 plus minus cap_cmim w=14.8u l=14.8u
xunit1 plus minus cap_cmim w=14.8u l=14.8u
xunit2 plus minus cap_cmim w=14.8u l=14.8u
xunit3 plus minus cap_cmim w=14.8u l=14.8u
xunit4 plus minus cap_cmim w=14.8u l=14.8u
xunit5 plus minus cap_cmim w=14.8u l=14.8u
xunit6 plus minus cap_cmim w=14.8u l=14.8u
xunit7 plus minus cap_cmim w=14.8u l=14.8u
xunit8 plus minus cap_cmim w=14.8u l=14.8u
xunit9 plus minus cap_cmim w=14.8u l=14.8u
xunit10 plus minus cap_cmim w=14.8u l=14.8u
xunit11 plus minus cap_cmim w=14.8u l=14.8u
xunit12 plus minus cap_cmim w=14.8u l=14.8u
xunit13 plus minus cap_cmim w=14.8u l=14.8u
xunit14 plus minus cap_cmim w=14.8u l=14.8u
xunit15 plus minus cap_cmim w=14.8u l=14.8u
xunit16 plus minus cap_cmim w=14.8u l=14.8u
xunit17 plus minus cap_cmim w=14.8u l=14.8u
xunit18 plus minus cap_cmim w=14.8u l=14.8u
xunit19 plus minus cap_cmim w=14.8u l=14.8u
xunit20 plus minus cap_cmim w=14.8u l=14.8u
xunit21 plus minus cap_cmim w=14.8u l=14.8u
xunit22 plus minus cap_cmim w=14.8u l=14.8u
xunit23 plus minus cap_cmim w=14.8u l=14.8u
xunit24 plus minus cap_cmim w=14.8u l=14.8u
xunit25 plus minus cap_cmim w=14.8u l=14.8u
xunit26 plus minus cap_cmim w=14.8u l=14.8u
xunit27 plus minus cap_cmim w=14.8u l=14.8u
xunit28 plus minus cap_cmim w=14.8u l=14.8u
xunit29 plus minus cap_cmim w=14.8u l=14.8u
xunit30 plus minus cap_cmim w=14.8u l=14.8u
xunit31 plus minus cap_cmim w=14.8u l=14.8u
xunit32 plus minus cap_cmim w=14.8u l=14.8u
xunit33 plus minus cap_cmim w=14.8u l=14.8u
xunit34 plus minus cap_cmim w=14.8u l=14.8u
xunit35 plus minus cap_cmim w=14.8u l=14.8u
xunit36 plus minus cap_cmim w=14.8u l=14.8u
xunit37 plus minus cap_cmim w=14.8u l=14.8u
xunit38 plus minus cap_cmim w=14.8u l=14.8u
xunit39 plus minus cap_cmim w=14.8u l=14.8u
xunit40 plus minus cap_cmim w=14.8u l=14.8u
xunit41 plus minus cap_cmim w=14.8u l=14.8u
xunit42 plus minus cap_cmim w=14.8u l=14.8u
xunit43 plus minus cap_cmim w=14.8u l=14.8u
xunit44 plus minus cap_cmim w=14.8u l=14.8u
xunit45 plus minus cap_cmim w=14.8u l=14.8u
xunit46 plus minus cap_cmim w=14.8u l=14.8u
xunit47 plus minus cap_cmim w=14.8u l=14.8u
xunit48 plus minus cap_cmim w=14.8u l=14.8u
xunit49 plus minus cap_cmim w=14.8u l=14.8u
xunit50 plus minus cap_cmim w=14.8u l=14.8u
xunit51 plus minus cap_cmim w=14.8u l=14.8u
xunit52 plus minus cap_cmim w=14.8u l=14.8u
xunit53 plus minus cap_cmim w=14.8u l=14.8u
xunit54 plus minus cap_cmim w=14.8u l=14.8u
xunit55 plus minus cap_cmim w=14.8u l=14.8u
xunit56 plus minus cap_cmim w=14.8u l=14.8u
xunit57 plus minus cap_cmim w=14.8u l=14.8u
xunit58 plus minus cap_cmim w=14.8u l=14.8u
xunit59 plus minus cap_cmim w=14.8u l=14.8u
xunit60 plus minus cap_cmim w=14.8u l=14.8u
xunit61 plus minus cap_cmim w=14.8u l=14.8u
xunit62 plus minus cap_cmim w=14.8u l=14.8u
xunit63 plus minus cap_cmim w=14.8u l=14.8u
xunit64 plus minus cap_cmim w=14.8u l=14.8u
xunit65 plus minus cap_cmim w=14.8u l=14.8u
xunit66 plus minus cap_cmim w=14.8u l=14.8u
xunit67 plus minus cap_cmim w=14.8u l=14.8u
xunit68 plus minus cap_cmim w=14.8u l=14.8u
xunit69 plus minus cap_cmim w=14.8u l=14.8u
xunit70 plus minus cap_cmim w=14.8u l=14.8u
xunit71 plus minus cap_cmim w=14.8u l=14.8u
.ends ci1_array

.subckt cs2_array plus minus
xunit0 plus minus cap_cmim w=14.8u l=14.8u
xunit1 plus minus cap_cmim w=14.8u l=14.8u
xunit2 plus minus cap_cmim w=14.8u l=14.8u
.ends cs2_array

.subckt cd2_array plus minus
xunit0 plus minus cap_cmim w=14.8u l=14.8u
.ends cd2_array

.subckt ci2_array plus minus
xunit0 plus minus cap_cmim w=14.8u l=14.8u
xunit1 plus minus cap_cmim w=14.8u l=14.8u
xunit2 plus minus cap_cmim w=14.8u l=14.8u
xunit3 plus minus cap_cmim w=14.8u l=14.8u
xunit4 plus minus cap_cmim w=14.8u l=14.8u
xunit5 plus minus cap_cmim w=14.8u l=14.8u
.ends ci2_array
