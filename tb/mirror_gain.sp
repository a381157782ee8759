mirror_gain: full-scale gain of the input mirror at Iin = 0.9 uA, output at the summing-node level
* The input stage is replaced by what it hangs on the mirror's input: the photodiode current
* and the 25 nA dark sink on the dark line, whose diode is copied here from input_stage.
* The photodiode reaches the input through a common-gate device like the input stage's, so the
* input has the stage's compliance and carries exactly the photodiode current.
.option method=gear reltol=1e-4 itl1=1000 itl6=200 rshunt=1e12
vdd vdd 0 {vdd}
vrst rst 0 0
vdump dump 0 0
vout out 0 0.55

* BIAS TREE STAND-IN
iset set 0 0.2u
xtree set set vdd vdd sg13_lv_pmos w=10u l=10u
xtreemirror ibias set vdd vdd sg13_lv_pmos w=10u l=10u
xtreedark dark set vdd vdd sg13_lv_pmos w=10u l=10u

* DARK LINE
xdarkdiode_1 dark dark darkdiode_1 0 sg13_lv_nmos w=32u l=10u ng=16
xdarkdiode_2 darkdiode_1 dark darkdiode_2 0 sg13_lv_nmos w=32u l=10u ng=16
xdarkdiode_3 darkdiode_2 dark darkdiode_3 0 sg13_lv_nmos w=32u l=10u ng=16
xdarkdiode_4 darkdiode_3 dark 0 0 sg13_lv_nmos w=32u l=10u ng=16
vdarksense in darksink 0
xdark_1 darksink dark dark_1 0 sg13_lv_nmos w=4u l=10u ng=2
xdark_2 dark_1 dark dark_2 0 sg13_lv_nmos w=4u l=10u ng=2
xdark_3 dark_2 dark dark_3 0 sg13_lv_nmos w=4u l=10u ng=2
xdark_4 dark_3 dark 0 0 sg13_lv_nmos w=4u l=10u ng=2

* PHOTODIODE
ipd photo 0 0.9u
cpd photo 0 2p
vgate gate 0 0.6
xcommon photosink gate photo 0 sg13_lv_nmos w=10u l=1u
vphoto in photosink 0

xmirror vdd 0 in out dump rst ibias dark input_mirror

.control
op
let photo = i(vphoto)
let dark = i(vdarksense)
let output = i(vout)
let level = v(in)
print photo dark output level > mirror_gain.txt
.endc
.end
