* interposer channel
.subckt chan_interposer a1i vi a2i a1o vo a2o vss
* The ladder is the interposer's own model, so it takes neither rscale nor
* cscale: the die spread would move the loss off 2.0 dB at ss and ff.

* section values, 20 sections of 0.15 mm
.param chseg=0.15
.param chrdc={6.87*chseg} $ 6.87 ohm/mm, sets 2.0 dB at 4 GHz between 50 ohm ports
.param chrsk={2.5*chseg} $ skin branch, adds 0.5 ohm/mm at 4 GHz and 2.5 ohm/mm at the top
.param chlsk={0.05n*chseg} $ skin corner near 8 GHz
.param chl={0.41n*chseg} $ 0.45 nH/mm at 4 GHz with the skin branch
.param chcgv={0.14p*chseg} $ victim to ground, 0.20 pF/mm in all with cd and two cm
.param chcga={0.16p*chseg} $ aggressor to ground, 0.20 pF/mm in all with cd and one cm
.param chcm={0.02p*chseg} $ 10% of the total to each neighbour
.param chk=0.1 $ matches cm/ctotal, so the far-end terms nearly cancel
.param chcd={0.02p*chseg} $ dielectric branch, about 0.15 dB at 4 GHz
.param chrd={40p/chcd} $ 40 ps corner, conductance rises to 4 GHz

* series 1
Ra1_1 a1i a1_1s {chrdc}
Rska1_1 a1_1s a1_1t {chrsk}
Lska1_1 a1_1s a1_1t {chlsk}
La1_1 a1_1t a1_1 {chl}
Rv_1 vi v_1s {chrdc}
Rskv_1 v_1s v_1t {chrsk}
Lskv_1 v_1s v_1t {chlsk}
Lv_1 v_1t v_1 {chl}
Ra2_1 a2i a2_1s {chrdc}
Rska2_1 a2_1s a2_1t {chrsk}
Lska2_1 a2_1s a2_1t {chlsk}
La2_1 a2_1t a2_1 {chl}
Ka1v_1 La1_1 Lv_1 {chk}
Kva2_1 Lv_1 La2_1 {chk}

* series 2
Ra1_2 a1_1 a1_2s {chrdc}
Rska1_2 a1_2s a1_2t {chrsk}
Lska1_2 a1_2s a1_2t {chlsk}
La1_2 a1_2t a1_2 {chl}
Rv_2 v_1 v_2s {chrdc}
Rskv_2 v_2s v_2t {chrsk}
Lskv_2 v_2s v_2t {chlsk}
Lv_2 v_2t v_2 {chl}
Ra2_2 a2_1 a2_2s {chrdc}
Rska2_2 a2_2s a2_2t {chrsk}
Lska2_2 a2_2s a2_2t {chlsk}
La2_2 a2_2t a2_2 {chl}
Ka1v_2 La1_2 Lv_2 {chk}
Kva2_2 Lv_2 La2_2 {chk}

* series 3
Ra1_3 a1_2 a1_3s {chrdc}
Rska1_3 a1_3s a1_3t {chrsk}
Lska1_3 a1_3s a1_3t {chlsk}
La1_3 a1_3t a1_3 {chl}
Rv_3 v_2 v_3s {chrdc}
Rskv_3 v_3s v_3t {chrsk}
Lskv_3 v_3s v_3t {chlsk}
Lv_3 v_3t v_3 {chl}
Ra2_3 a2_2 a2_3s {chrdc}
Rska2_3 a2_3s a2_3t {chrsk}
Lska2_3 a2_3s a2_3t {chlsk}
La2_3 a2_3t a2_3 {chl}
Ka1v_3 La1_3 Lv_3 {chk}
Kva2_3 Lv_3 La2_3 {chk}

* series 4
Ra1_4 a1_3 a1_4s {chrdc}
Rska1_4 a1_4s a1_4t {chrsk}
Lska1_4 a1_4s a1_4t {chlsk}
La1_4 a1_4t a1_4 {chl}
Rv_4 v_3 v_4s {chrdc}
Rskv_4 v_4s v_4t {chrsk}
Lskv_4 v_4s v_4t {chlsk}
Lv_4 v_4t v_4 {chl}
Ra2_4 a2_3 a2_4s {chrdc}
Rska2_4 a2_4s a2_4t {chrsk}
Lska2_4 a2_4s a2_4t {chlsk}
La2_4 a2_4t a2_4 {chl}
Ka1v_4 La1_4 Lv_4 {chk}
Kva2_4 Lv_4 La2_4 {chk}

* series 5
Ra1_5 a1_4 a1_5s {chrdc}
Rska1_5 a1_5s a1_5t {chrsk}
Lska1_5 a1_5s a1_5t {chlsk}
La1_5 a1_5t a1_5 {chl}
Rv_5 v_4 v_5s {chrdc}
Rskv_5 v_5s v_5t {chrsk}
Lskv_5 v_5s v_5t {chlsk}
Lv_5 v_5t v_5 {chl}
Ra2_5 a2_4 a2_5s {chrdc}
Rska2_5 a2_5s a2_5t {chrsk}
Lska2_5 a2_5s a2_5t {chlsk}
La2_5 a2_5t a2_5 {chl}
Ka1v_5 La1_5 Lv_5 {chk}
Kva2_5 Lv_5 La2_5 {chk}

* series 6
Ra1_6 a1_5 a1_6s {chrdc}
Rska1_6 a1_6s a1_6t {chrsk}
Lska1_6 a1_6s a1_6t {chlsk}
La1_6 a1_6t a1_6 {chl}
Rv_6 v_5 v_6s {chrdc}
Rskv_6 v_6s v_6t {chrsk}
Lskv_6 v_6s v_6t {chlsk}
Lv_6 v_6t v_6 {chl}
Ra2_6 a2_5 a2_6s {chrdc}
Rska2_6 a2_6s a2_6t {chrsk}
Lska2_6 a2_6s a2_6t {chlsk}
La2_6 a2_6t a2_6 {chl}
Ka1v_6 La1_6 Lv_6 {chk}
Kva2_6 Lv_6 La2_6 {chk}

* series 7
Ra1_7 a1_6 a1_7s {chrdc}
Rska1_7 a1_7s a1_7t {chrsk}
Lska1_7 a1_7s a1_7t {chlsk}
La1_7 a1_7t a1_7 {chl}
Rv_7 v_6 v_7s {chrdc}
Rskv_7 v_7s v_7t {chrsk}
Lskv_7 v_7s v_7t {chlsk}
Lv_7 v_7t v_7 {chl}
Ra2_7 a2_6 a2_7s {chrdc}
Rska2_7 a2_7s a2_7t {chrsk}
Lska2_7 a2_7s a2_7t {chlsk}
La2_7 a2_7t a2_7 {chl}
Ka1v_7 La1_7 Lv_7 {chk}
Kva2_7 Lv_7 La2_7 {chk}

* series 8
Ra1_8 a1_7 a1_8s {chrdc}
Rska1_8 a1_8s a1_8t {chrsk}
Lska1_8 a1_8s a1_8t {chlsk}
La1_8 a1_8t a1_8 {chl}
Rv_8 v_7 v_8s {chrdc}
Rskv_8 v_8s v_8t {chrsk}
Lskv_8 v_8s v_8t {chlsk}
Lv_8 v_8t v_8 {chl}
Ra2_8 a2_7 a2_8s {chrdc}
Rska2_8 a2_8s a2_8t {chrsk}
Lska2_8 a2_8s a2_8t {chlsk}
La2_8 a2_8t a2_8 {chl}
Ka1v_8 La1_8 Lv_8 {chk}
Kva2_8 Lv_8 La2_8 {chk}

* series 9
Ra1_9 a1_8 a1_9s {chrdc}
Rska1_9 a1_9s a1_9t {chrsk}
Lska1_9 a1_9s a1_9t {chlsk}
La1_9 a1_9t a1_9 {chl}
Rv_9 v_8 v_9s {chrdc}
Rskv_9 v_9s v_9t {chrsk}
Lskv_9 v_9s v_9t {chlsk}
Lv_9 v_9t v_9 {chl}
Ra2_9 a2_8 a2_9s {chrdc}
Rska2_9 a2_9s a2_9t {chrsk}
Lska2_9 a2_9s a2_9t {chlsk}
La2_9 a2_9t a2_9 {chl}
Ka1v_9 La1_9 Lv_9 {chk}
Kva2_9 Lv_9 La2_9 {chk}

* series 10
Ra1_10 a1_9 a1_10s {chrdc}
Rska1_10 a1_10s a1_10t {chrsk}
Lska1_10 a1_10s a1_10t {chlsk}
La1_10 a1_10t a1_10 {chl}
Rv_10 v_9 v_10s {chrdc}
Rskv_10 v_10s v_10t {chrsk}
Lskv_10 v_10s v_10t {chlsk}
Lv_10 v_10t v_10 {chl}
Ra2_10 a2_9 a2_10s {chrdc}
Rska2_10 a2_10s a2_10t {chrsk}
Lska2_10 a2_10s a2_10t {chlsk}
La2_10 a2_10t a2_10 {chl}
Ka1v_10 La1_10 Lv_10 {chk}
Kva2_10 Lv_10 La2_10 {chk}

* series 11
Ra1_11 a1_10 a1_11s {chrdc}
Rska1_11 a1_11s a1_11t {chrsk}
Lska1_11 a1_11s a1_11t {chlsk}
La1_11 a1_11t a1_11 {chl}
Rv_11 v_10 v_11s {chrdc}
Rskv_11 v_11s v_11t {chrsk}
Lskv_11 v_11s v_11t {chlsk}
Lv_11 v_11t v_11 {chl}
Ra2_11 a2_10 a2_11s {chrdc}
Rska2_11 a2_11s a2_11t {chrsk}
Lska2_11 a2_11s a2_11t {chlsk}
La2_11 a2_11t a2_11 {chl}
Ka1v_11 La1_11 Lv_11 {chk}
Kva2_11 Lv_11 La2_11 {chk}

* series 12
Ra1_12 a1_11 a1_12s {chrdc}
Rska1_12 a1_12s a1_12t {chrsk}
Lska1_12 a1_12s a1_12t {chlsk}
La1_12 a1_12t a1_12 {chl}
Rv_12 v_11 v_12s {chrdc}
Rskv_12 v_12s v_12t {chrsk}
Lskv_12 v_12s v_12t {chlsk}
Lv_12 v_12t v_12 {chl}
Ra2_12 a2_11 a2_12s {chrdc}
Rska2_12 a2_12s a2_12t {chrsk}
Lska2_12 a2_12s a2_12t {chlsk}
La2_12 a2_12t a2_12 {chl}
Ka1v_12 La1_12 Lv_12 {chk}
Kva2_12 Lv_12 La2_12 {chk}

* series 13
Ra1_13 a1_12 a1_13s {chrdc}
Rska1_13 a1_13s a1_13t {chrsk}
Lska1_13 a1_13s a1_13t {chlsk}
La1_13 a1_13t a1_13 {chl}
Rv_13 v_12 v_13s {chrdc}
Rskv_13 v_13s v_13t {chrsk}
Lskv_13 v_13s v_13t {chlsk}
Lv_13 v_13t v_13 {chl}
Ra2_13 a2_12 a2_13s {chrdc}
Rska2_13 a2_13s a2_13t {chrsk}
Lska2_13 a2_13s a2_13t {chlsk}
La2_13 a2_13t a2_13 {chl}
Ka1v_13 La1_13 Lv_13 {chk}
Kva2_13 Lv_13 La2_13 {chk}

* series 14
Ra1_14 a1_13 a1_14s {chrdc}
Rska1_14 a1_14s a1_14t {chrsk}
Lska1_14 a1_14s a1_14t {chlsk}
La1_14 a1_14t a1_14 {chl}
Rv_14 v_13 v_14s {chrdc}
Rskv_14 v_14s v_14t {chrsk}
Lskv_14 v_14s v_14t {chlsk}
Lv_14 v_14t v_14 {chl}
Ra2_14 a2_13 a2_14s {chrdc}
Rska2_14 a2_14s a2_14t {chrsk}
Lska2_14 a2_14s a2_14t {chlsk}
La2_14 a2_14t a2_14 {chl}
Ka1v_14 La1_14 Lv_14 {chk}
Kva2_14 Lv_14 La2_14 {chk}

* series 15
Ra1_15 a1_14 a1_15s {chrdc}
Rska1_15 a1_15s a1_15t {chrsk}
Lska1_15 a1_15s a1_15t {chlsk}
La1_15 a1_15t a1_15 {chl}
Rv_15 v_14 v_15s {chrdc}
Rskv_15 v_15s v_15t {chrsk}
Lskv_15 v_15s v_15t {chlsk}
Lv_15 v_15t v_15 {chl}
Ra2_15 a2_14 a2_15s {chrdc}
Rska2_15 a2_15s a2_15t {chrsk}
Lska2_15 a2_15s a2_15t {chlsk}
La2_15 a2_15t a2_15 {chl}
Ka1v_15 La1_15 Lv_15 {chk}
Kva2_15 Lv_15 La2_15 {chk}

* series 16
Ra1_16 a1_15 a1_16s {chrdc}
Rska1_16 a1_16s a1_16t {chrsk}
Lska1_16 a1_16s a1_16t {chlsk}
La1_16 a1_16t a1_16 {chl}
Rv_16 v_15 v_16s {chrdc}
Rskv_16 v_16s v_16t {chrsk}
Lskv_16 v_16s v_16t {chlsk}
Lv_16 v_16t v_16 {chl}
Ra2_16 a2_15 a2_16s {chrdc}
Rska2_16 a2_16s a2_16t {chrsk}
Lska2_16 a2_16s a2_16t {chlsk}
La2_16 a2_16t a2_16 {chl}
Ka1v_16 La1_16 Lv_16 {chk}
Kva2_16 Lv_16 La2_16 {chk}

* series 17
Ra1_17 a1_16 a1_17s {chrdc}
Rska1_17 a1_17s a1_17t {chrsk}
Lska1_17 a1_17s a1_17t {chlsk}
La1_17 a1_17t a1_17 {chl}
Rv_17 v_16 v_17s {chrdc}
Rskv_17 v_17s v_17t {chrsk}
Lskv_17 v_17s v_17t {chlsk}
Lv_17 v_17t v_17 {chl}
Ra2_17 a2_16 a2_17s {chrdc}
Rska2_17 a2_17s a2_17t {chrsk}
Lska2_17 a2_17s a2_17t {chlsk}
La2_17 a2_17t a2_17 {chl}
Ka1v_17 La1_17 Lv_17 {chk}
Kva2_17 Lv_17 La2_17 {chk}

* series 18
Ra1_18 a1_17 a1_18s {chrdc}
Rska1_18 a1_18s a1_18t {chrsk}
Lska1_18 a1_18s a1_18t {chlsk}
La1_18 a1_18t a1_18 {chl}
Rv_18 v_17 v_18s {chrdc}
Rskv_18 v_18s v_18t {chrsk}
Lskv_18 v_18s v_18t {chlsk}
Lv_18 v_18t v_18 {chl}
Ra2_18 a2_17 a2_18s {chrdc}
Rska2_18 a2_18s a2_18t {chrsk}
Lska2_18 a2_18s a2_18t {chlsk}
La2_18 a2_18t a2_18 {chl}
Ka1v_18 La1_18 Lv_18 {chk}
Kva2_18 Lv_18 La2_18 {chk}

* series 19
Ra1_19 a1_18 a1_19s {chrdc}
Rska1_19 a1_19s a1_19t {chrsk}
Lska1_19 a1_19s a1_19t {chlsk}
La1_19 a1_19t a1_19 {chl}
Rv_19 v_18 v_19s {chrdc}
Rskv_19 v_19s v_19t {chrsk}
Lskv_19 v_19s v_19t {chlsk}
Lv_19 v_19t v_19 {chl}
Ra2_19 a2_18 a2_19s {chrdc}
Rska2_19 a2_19s a2_19t {chrsk}
Lska2_19 a2_19s a2_19t {chlsk}
La2_19 a2_19t a2_19 {chl}
Ka1v_19 La1_19 Lv_19 {chk}
Kva2_19 Lv_19 La2_19 {chk}

* series 20
Ra1_20 a1_19 a1_20s {chrdc}
Rska1_20 a1_20s a1_20t {chrsk}
Lska1_20 a1_20s a1_20t {chlsk}
La1_20 a1_20t a1o {chl}
Rv_20 v_19 v_20s {chrdc}
Rskv_20 v_20s v_20t {chrsk}
Lskv_20 v_20s v_20t {chlsk}
Lv_20 v_20t vo {chl}
Ra2_20 a2_19 a2_20s {chrdc}
Rska2_20 a2_20s a2_20t {chrsk}
Lska2_20 a2_20s a2_20t {chlsk}
La2_20 a2_20t a2o {chl}
Ka1v_20 La1_20 Lv_20 {chk}
Kva2_20 Lv_20 La2_20 {chk}

* shunt 0, half section
Ca1_0 a1i vss {0.5*chcga}
Rda1_0 a1i a1_0d {2*chrd}
Cda1_0 a1_0d vss {0.5*chcd}
Cv_0 vi vss {0.5*chcgv}
Rdv_0 vi v_0d {2*chrd}
Cdv_0 v_0d vss {0.5*chcd}
Ca2_0 a2i vss {0.5*chcga}
Rda2_0 a2i a2_0d {2*chrd}
Cda2_0 a2_0d vss {0.5*chcd}
Cma1v_0 a1i vi {0.5*chcm}
Cmva2_0 vi a2i {0.5*chcm}

* shunt 1
Ca1_1 a1_1 vss {chcga}
Rda1_1 a1_1 a1_1d {chrd}
Cda1_1 a1_1d vss {chcd}
Cv_1 v_1 vss {chcgv}
Rdv_1 v_1 v_1d {chrd}
Cdv_1 v_1d vss {chcd}
Ca2_1 a2_1 vss {chcga}
Rda2_1 a2_1 a2_1d {chrd}
Cda2_1 a2_1d vss {chcd}
Cma1v_1 a1_1 v_1 {chcm}
Cmva2_1 v_1 a2_1 {chcm}

* shunt 2
Ca1_2 a1_2 vss {chcga}
Rda1_2 a1_2 a1_2d {chrd}
Cda1_2 a1_2d vss {chcd}
Cv_2 v_2 vss {chcgv}
Rdv_2 v_2 v_2d {chrd}
Cdv_2 v_2d vss {chcd}
Ca2_2 a2_2 vss {chcga}
Rda2_2 a2_2 a2_2d {chrd}
Cda2_2 a2_2d vss {chcd}
Cma1v_2 a1_2 v_2 {chcm}
Cmva2_2 v_2 a2_2 {chcm}

* shunt 3
Ca1_3 a1_3 vss {chcga}
Rda1_3 a1_3 a1_3d {chrd}
Cda1_3 a1_3d vss {chcd}
Cv_3 v_3 vss {chcgv}
Rdv_3 v_3 v_3d {chrd}
Cdv_3 v_3d vss {chcd}
Ca2_3 a2_3 vss {chcga}
Rda2_3 a2_3 a2_3d {chrd}
Cda2_3 a2_3d vss {chcd}
Cma1v_3 a1_3 v_3 {chcm}
Cmva2_3 v_3 a2_3 {chcm}

* shunt 4
Ca1_4 a1_4 vss {chcga}
Rda1_4 a1_4 a1_4d {chrd}
Cda1_4 a1_4d vss {chcd}
Cv_4 v_4 vss {chcgv}
Rdv_4 v_4 v_4d {chrd}
Cdv_4 v_4d vss {chcd}
Ca2_4 a2_4 vss {chcga}
Rda2_4 a2_4 a2_4d {chrd}
Cda2_4 a2_4d vss {chcd}
Cma1v_4 a1_4 v_4 {chcm}
Cmva2_4 v_4 a2_4 {chcm}

* shunt 5
Ca1_5 a1_5 vss {chcga}
Rda1_5 a1_5 a1_5d {chrd}
Cda1_5 a1_5d vss {chcd}
Cv_5 v_5 vss {chcgv}
Rdv_5 v_5 v_5d {chrd}
Cdv_5 v_5d vss {chcd}
Ca2_5 a2_5 vss {chcga}
Rda2_5 a2_5 a2_5d {chrd}
Cda2_5 a2_5d vss {chcd}
Cma1v_5 a1_5 v_5 {chcm}
Cmva2_5 v_5 a2_5 {chcm}

* shunt 6
Ca1_6 a1_6 vss {chcga}
Rda1_6 a1_6 a1_6d {chrd}
Cda1_6 a1_6d vss {chcd}
Cv_6 v_6 vss {chcgv}
Rdv_6 v_6 v_6d {chrd}
Cdv_6 v_6d vss {chcd}
Ca2_6 a2_6 vss {chcga}
Rda2_6 a2_6 a2_6d {chrd}
Cda2_6 a2_6d vss {chcd}
Cma1v_6 a1_6 v_6 {chcm}
Cmva2_6 v_6 a2_6 {chcm}

* shunt 7
Ca1_7 a1_7 vss {chcga}
Rda1_7 a1_7 a1_7d {chrd}
Cda1_7 a1_7d vss {chcd}
Cv_7 v_7 vss {chcgv}
Rdv_7 v_7 v_7d {chrd}
Cdv_7 v_7d vss {chcd}
Ca2_7 a2_7 vss {chcga}
Rda2_7 a2_7 a2_7d {chrd}
Cda2_7 a2_7d vss {chcd}
Cma1v_7 a1_7 v_7 {chcm}
Cmva2_7 v_7 a2_7 {chcm}

* shunt 8
Ca1_8 a1_8 vss {chcga}
Rda1_8 a1_8 a1_8d {chrd}
Cda1_8 a1_8d vss {chcd}
Cv_8 v_8 vss {chcgv}
Rdv_8 v_8 v_8d {chrd}
Cdv_8 v_8d vss {chcd}
Ca2_8 a2_8 vss {chcga}
Rda2_8 a2_8 a2_8d {chrd}
Cda2_8 a2_8d vss {chcd}
Cma1v_8 a1_8 v_8 {chcm}
Cmva2_8 v_8 a2_8 {chcm}

* shunt 9
Ca1_9 a1_9 vss {chcga}
Rda1_9 a1_9 a1_9d {chrd}
Cda1_9 a1_9d vss {chcd}
Cv_9 v_9 vss {chcgv}
Rdv_9 v_9 v_9d {chrd}
Cdv_9 v_9d vss {chcd}
Ca2_9 a2_9 vss {chcga}
Rda2_9 a2_9 a2_9d {chrd}
Cda2_9 a2_9d vss {chcd}
Cma1v_9 a1_9 v_9 {chcm}
Cmva2_9 v_9 a2_9 {chcm}

* shunt 10
Ca1_10 a1_10 vss {chcga}
Rda1_10 a1_10 a1_10d {chrd}
Cda1_10 a1_10d vss {chcd}
Cv_10 v_10 vss {chcgv}
Rdv_10 v_10 v_10d {chrd}
Cdv_10 v_10d vss {chcd}
Ca2_10 a2_10 vss {chcga}
Rda2_10 a2_10 a2_10d {chrd}
Cda2_10 a2_10d vss {chcd}
Cma1v_10 a1_10 v_10 {chcm}
Cmva2_10 v_10 a2_10 {chcm}

* shunt 11
Ca1_11 a1_11 vss {chcga}
Rda1_11 a1_11 a1_11d {chrd}
Cda1_11 a1_11d vss {chcd}
Cv_11 v_11 vss {chcgv}
Rdv_11 v_11 v_11d {chrd}
Cdv_11 v_11d vss {chcd}
Ca2_11 a2_11 vss {chcga}
Rda2_11 a2_11 a2_11d {chrd}
Cda2_11 a2_11d vss {chcd}
Cma1v_11 a1_11 v_11 {chcm}
Cmva2_11 v_11 a2_11 {chcm}

* shunt 12
Ca1_12 a1_12 vss {chcga}
Rda1_12 a1_12 a1_12d {chrd}
Cda1_12 a1_12d vss {chcd}
Cv_12 v_12 vss {chcgv}
Rdv_12 v_12 v_12d {chrd}
Cdv_12 v_12d vss {chcd}
Ca2_12 a2_12 vss {chcga}
Rda2_12 a2_12 a2_12d {chrd}
Cda2_12 a2_12d vss {chcd}
Cma1v_12 a1_12 v_12 {chcm}
Cmva2_12 v_12 a2_12 {chcm}

* shunt 13
Ca1_13 a1_13 vss {chcga}
Rda1_13 a1_13 a1_13d {chrd}
Cda1_13 a1_13d vss {chcd}
Cv_13 v_13 vss {chcgv}
Rdv_13 v_13 v_13d {chrd}
Cdv_13 v_13d vss {chcd}
Ca2_13 a2_13 vss {chcga}
Rda2_13 a2_13 a2_13d {chrd}
Cda2_13 a2_13d vss {chcd}
Cma1v_13 a1_13 v_13 {chcm}
Cmva2_13 v_13 a2_13 {chcm}

* shunt 14
Ca1_14 a1_14 vss {chcga}
Rda1_14 a1_14 a1_14d {chrd}
Cda1_14 a1_14d vss {chcd}
Cv_14 v_14 vss {chcgv}
Rdv_14 v_14 v_14d {chrd}
Cdv_14 v_14d vss {chcd}
Ca2_14 a2_14 vss {chcga}
Rda2_14 a2_14 a2_14d {chrd}
Cda2_14 a2_14d vss {chcd}
Cma1v_14 a1_14 v_14 {chcm}
Cmva2_14 v_14 a2_14 {chcm}

* shunt 15
Ca1_15 a1_15 vss {chcga}
Rda1_15 a1_15 a1_15d {chrd}
Cda1_15 a1_15d vss {chcd}
Cv_15 v_15 vss {chcgv}
Rdv_15 v_15 v_15d {chrd}
Cdv_15 v_15d vss {chcd}
Ca2_15 a2_15 vss {chcga}
Rda2_15 a2_15 a2_15d {chrd}
Cda2_15 a2_15d vss {chcd}
Cma1v_15 a1_15 v_15 {chcm}
Cmva2_15 v_15 a2_15 {chcm}

* shunt 16
Ca1_16 a1_16 vss {chcga}
Rda1_16 a1_16 a1_16d {chrd}
Cda1_16 a1_16d vss {chcd}
Cv_16 v_16 vss {chcgv}
Rdv_16 v_16 v_16d {chrd}
Cdv_16 v_16d vss {chcd}
Ca2_16 a2_16 vss {chcga}
Rda2_16 a2_16 a2_16d {chrd}
Cda2_16 a2_16d vss {chcd}
Cma1v_16 a1_16 v_16 {chcm}
Cmva2_16 v_16 a2_16 {chcm}

* shunt 17
Ca1_17 a1_17 vss {chcga}
Rda1_17 a1_17 a1_17d {chrd}
Cda1_17 a1_17d vss {chcd}
Cv_17 v_17 vss {chcgv}
Rdv_17 v_17 v_17d {chrd}
Cdv_17 v_17d vss {chcd}
Ca2_17 a2_17 vss {chcga}
Rda2_17 a2_17 a2_17d {chrd}
Cda2_17 a2_17d vss {chcd}
Cma1v_17 a1_17 v_17 {chcm}
Cmva2_17 v_17 a2_17 {chcm}

* shunt 18
Ca1_18 a1_18 vss {chcga}
Rda1_18 a1_18 a1_18d {chrd}
Cda1_18 a1_18d vss {chcd}
Cv_18 v_18 vss {chcgv}
Rdv_18 v_18 v_18d {chrd}
Cdv_18 v_18d vss {chcd}
Ca2_18 a2_18 vss {chcga}
Rda2_18 a2_18 a2_18d {chrd}
Cda2_18 a2_18d vss {chcd}
Cma1v_18 a1_18 v_18 {chcm}
Cmva2_18 v_18 a2_18 {chcm}

* shunt 19
Ca1_19 a1_19 vss {chcga}
Rda1_19 a1_19 a1_19d {chrd}
Cda1_19 a1_19d vss {chcd}
Cv_19 v_19 vss {chcgv}
Rdv_19 v_19 v_19d {chrd}
Cdv_19 v_19d vss {chcd}
Ca2_19 a2_19 vss {chcga}
Rda2_19 a2_19 a2_19d {chrd}
Cda2_19 a2_19d vss {chcd}
Cma1v_19 a1_19 v_19 {chcm}
Cmva2_19 v_19 a2_19 {chcm}

* shunt 20, half section
Ca1_20 a1o vss {0.5*chcga}
Rda1_20 a1o a1_20d {2*chrd}
Cda1_20 a1_20d vss {0.5*chcd}
Cv_20 vo vss {0.5*chcgv}
Rdv_20 vo v_20d {2*chrd}
Cdv_20 v_20d vss {0.5*chcd}
Ca2_20 a2o vss {0.5*chcga}
Rda2_20 a2o a2_20d {2*chrd}
Cda2_20 a2_20d vss {0.5*chcd}
Cma1v_20 a1o vo {0.5*chcm}
Cmva2_20 vo a2o {0.5*chcm}
.ends chan_interposer
