.subckt comparator inp inn autozero latch clear_n ibias decision vdd vss
xpreamp inp inn amp_p amp_n ibias vdd vss clear_n clear preamp

* clear, active high for the pair drains' equalizer
xclear_invn clear clear_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclear_invp clear clear_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch hold_p hold_n latch decision decision_n vdd vss latch

* output offset storage, bottom plates on the preamp side
xstore_p hold_p amp_p cap_cmim w=11.5u l=11.5u m=1
xstore_n hold_n amp_n cap_cmim w=11.5u l=11.5u m=1

* autozero phases
* The hold switches open on autozero itself and the column switch two gates later,
* so the column switch charge is not stored as offset.
xinv1n az_b autozero vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv1p az_b autozero vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv2n az_late az_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv2p az_late az_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv3n az_late_b az_late vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv3p az_late_b az_late vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv4n az_last az_late_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv4p az_last az_late_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* column switch, inp to inn
* The pmos is twice the nmos width because the nmos, near threshold at ss_cold, conducts less.
xcolumn_n inp az_late inn vss sg13_lv_nmos w=9u l=0.35u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xcolumn_p inp az_late_b inn vdd sg13_lv_pmos w=18u l=0.13u ng=1 m=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
* antiphase dummies of half width on inp, each turned on after its own switch is off
* The pmos dummy waits one more gate (az_last), because on az_late it turned on while the
* pmos switch still conducted and took part of its channel from inn.
xdummy_n inp az_late_b inp vss sg13_lv_nmos w=4.5u l=0.35u ng=1 m=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xdummy_p inp az_last inp vdd sg13_lv_pmos w=9u l=0.13u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* hold switches, latch side to inn and across
* Half the width that settling needs would allow, because their junctions load the storage
* capacitors in series with the preamplifier output.
xhold_pn hold_p autozero inn vss sg13_lv_nmos w=1u l=0.35u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_pp hold_p az_b inn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_nn hold_n autozero inn vss sg13_lv_nmos w=1u l=0.35u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_np hold_n az_b inn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshort_n hold_p autozero hold_n vss sg13_lv_nmos w=1u l=0.35u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshort_p hold_p az_b hold_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
