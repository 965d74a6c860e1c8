* Current VGA analog core

.subckt vga_core vdd vss in ref out pd cal crst rounding t5 t4 t3 t2 t1 t0 s3 s2 s1 s0 cmp gdrv
+ gate

* bias
Xbias vdd vss pd ib_amp ib_dac ib_cas ib_ped bias

* amplifier, comparator and switches
Xamp vdd vss pd cal crst in ref gdrv ib_amp trimp trimn cmp amp

* offset trim into the first-stage load
Xdac vdd vss pd ref ib_dac t5 t4 t3 t2 t1 t0 rounding trimp trimn trim_dac

* cascode gates and segment switches
Xcas vdd vss pd ib_cas ref gate s3 s2 s1 s0 cas3 cas2 cas1 cas0 cascode_bias

* input device and output array
Xmirror in gate out cas3 cas2 cas1 cas0 vss mirror

* pedestal into in and its cancel at out
Xped vdd vss pd ib_ped in out s3 s2 s1 s0 pedestal

* estimated wire loads between blocks
Cwin in vss 20f
Cwref ref vss 20f
Cwgdrv gdrv vss 20f
Cwtrimp trimp vss 3f
Cwtrimn trimn vss 3f
Cwamp ib_amp vss 10f
Cwdac ib_dac vss 10f
Cwcas ib_cas vss 10f
Cwped ib_ped vss 10f
.ends
