* vref ladder and tap select
.subckt rx_vref code5 code4 code3 code2 code1 code0 vref vddq vss

* ladder, 64/3 units below tap 0 and 67/3 above tap 63 so that tap 32 is half
Rbot vss t0 {720*rscale} $ 3.6 kohm in all: 194 uA and 1.5 kohm out at tt (vref bench)
R1 t0 t1 {33.75*rscale}
R2 t1 t2 {33.75*rscale}
R3 t2 t3 {33.75*rscale}
R4 t3 t4 {33.75*rscale}
R5 t4 t5 {33.75*rscale}
R6 t5 t6 {33.75*rscale}
R7 t6 t7 {33.75*rscale}
R8 t7 t8 {33.75*rscale}
R9 t8 t9 {33.75*rscale}
R10 t9 t10 {33.75*rscale}
R11 t10 t11 {33.75*rscale}
R12 t11 t12 {33.75*rscale}
R13 t12 t13 {33.75*rscale}
R14 t13 t14 {33.75*rscale}
R15 t14 t15 {33.75*rscale}
R16 t15 t16 {33.75*rscale}
R17 t16 t17 {33.75*rscale}
R18 t17 t18 {33.75*rscale}
R19 t18 t19 {33.75*rscale}
R20 t19 t20 {33.75*rscale}
R21 t20 t21 {33.75*rscale}
R22 t21 t22 {33.75*rscale}
R23 t22 t23 {33.75*rscale}
R24 t23 t24 {33.75*rscale}
R25 t24 t25 {33.75*rscale}
R26 t25 t26 {33.75*rscale}
R27 t26 t27 {33.75*rscale}
R28 t27 t28 {33.75*rscale}
R29 t28 t29 {33.75*rscale}
R30 t29 t30 {33.75*rscale}
R31 t30 t31 {33.75*rscale}
R32 t31 t32 {33.75*rscale}
R33 t32 t33 {33.75*rscale}
R34 t33 t34 {33.75*rscale}
R35 t34 t35 {33.75*rscale}
R36 t35 t36 {33.75*rscale}
R37 t36 t37 {33.75*rscale}
R38 t37 t38 {33.75*rscale}
R39 t38 t39 {33.75*rscale}
R40 t39 t40 {33.75*rscale}
R41 t40 t41 {33.75*rscale}
R42 t41 t42 {33.75*rscale}
R43 t42 t43 {33.75*rscale}
R44 t43 t44 {33.75*rscale}
R45 t44 t45 {33.75*rscale}
R46 t45 t46 {33.75*rscale}
R47 t46 t47 {33.75*rscale}
R48 t47 t48 {33.75*rscale}
R49 t48 t49 {33.75*rscale}
R50 t49 t50 {33.75*rscale}
R51 t50 t51 {33.75*rscale}
R52 t51 t52 {33.75*rscale}
R53 t52 t53 {33.75*rscale}
R54 t53 t54 {33.75*rscale}
R55 t54 t55 {33.75*rscale}
R56 t55 t56 {33.75*rscale}
R57 t56 t57 {33.75*rscale}
R58 t57 t58 {33.75*rscale}
R59 t58 t59 {33.75*rscale}
R60 t59 t60 {33.75*rscale}
R61 t60 t61 {33.75*rscale}
R62 t61 t62 {33.75*rscale}
R63 t62 t63 {33.75*rscale}
Rtop t63 vddq {753.75*rscale}

* The decoders run from vddq, as the cell has no vdd pin. Code levels are vdd,
* equal to vddq at every corner.

* code complements
Npi0 cb0 code0 vddq vddq pmos_lvt l=20n nfin=1
Nni0 cb0 code0 vss vss nmos_lvt l=20n nfin=1
Npi1 cb1 code1 vddq vddq pmos_lvt l=20n nfin=1
Nni1 cb1 code1 vss vss nmos_lvt l=20n nfin=1
Npi2 cb2 code2 vddq vddq pmos_lvt l=20n nfin=1
Nni2 cb2 code2 vss vss nmos_lvt l=20n nfin=1
Npi3 cb3 code3 vddq vddq pmos_lvt l=20n nfin=1
Nni3 cb3 code3 vss vss nmos_lvt l=20n nfin=1
Npi4 cb4 code4 vddq vddq pmos_lvt l=20n nfin=1
Nni4 cb4 code4 vss vss nmos_lvt l=20n nfin=1
Npi5 cb5 code5 vddq vddq pmos_lvt l=20n nfin=1
Nni5 cb5 code5 vss vss nmos_lvt l=20n nfin=1

* decode code2..0 to the tap selects
Npdl00 slb0 cb0 vddq vddq pmos_lvt l=20n nfin=1
Npdl01 slb0 cb1 vddq vddq pmos_lvt l=20n nfin=1
Npdl02 slb0 cb2 vddq vddq pmos_lvt l=20n nfin=1
Nndl0a slb0 cb2 dl0x vss nmos_lvt l=20n nfin=2
Nndl0b dl0x cb1 dl0y vss nmos_lvt l=20n nfin=2
Nndl0c dl0y cb0 vss vss nmos_lvt l=20n nfin=2
Npdl0i sl0 slb0 vddq vddq pmos_lvt l=20n nfin=2
Nndl0i sl0 slb0 vss vss nmos_lvt l=20n nfin=2
Npdl10 slb1 code0 vddq vddq pmos_lvt l=20n nfin=1
Npdl11 slb1 cb1 vddq vddq pmos_lvt l=20n nfin=1
Npdl12 slb1 cb2 vddq vddq pmos_lvt l=20n nfin=1
Nndl1a slb1 cb2 dl1x vss nmos_lvt l=20n nfin=2
Nndl1b dl1x cb1 dl1y vss nmos_lvt l=20n nfin=2
Nndl1c dl1y code0 vss vss nmos_lvt l=20n nfin=2
Npdl1i sl1 slb1 vddq vddq pmos_lvt l=20n nfin=2
Nndl1i sl1 slb1 vss vss nmos_lvt l=20n nfin=2
Npdl20 slb2 cb0 vddq vddq pmos_lvt l=20n nfin=1
Npdl21 slb2 code1 vddq vddq pmos_lvt l=20n nfin=1
Npdl22 slb2 cb2 vddq vddq pmos_lvt l=20n nfin=1
Nndl2a slb2 cb2 dl2x vss nmos_lvt l=20n nfin=2
Nndl2b dl2x code1 dl2y vss nmos_lvt l=20n nfin=2
Nndl2c dl2y cb0 vss vss nmos_lvt l=20n nfin=2
Npdl2i sl2 slb2 vddq vddq pmos_lvt l=20n nfin=2
Nndl2i sl2 slb2 vss vss nmos_lvt l=20n nfin=2
Npdl30 slb3 code0 vddq vddq pmos_lvt l=20n nfin=1
Npdl31 slb3 code1 vddq vddq pmos_lvt l=20n nfin=1
Npdl32 slb3 cb2 vddq vddq pmos_lvt l=20n nfin=1
Nndl3a slb3 cb2 dl3x vss nmos_lvt l=20n nfin=2
Nndl3b dl3x code1 dl3y vss nmos_lvt l=20n nfin=2
Nndl3c dl3y code0 vss vss nmos_lvt l=20n nfin=2
Npdl3i sl3 slb3 vddq vddq pmos_lvt l=20n nfin=2
Nndl3i sl3 slb3 vss vss nmos_lvt l=20n nfin=2
Npdl40 slb4 cb0 vddq vddq pmos_lvt l=20n nfin=1
Npdl41 slb4 cb1 vddq vddq pmos_lvt l=20n nfin=1
Npdl42 slb4 code2 vddq vddq pmos_lvt l=20n nfin=1
Nndl4a slb4 code2 dl4x vss nmos_lvt l=20n nfin=2
Nndl4b dl4x cb1 dl4y vss nmos_lvt l=20n nfin=2
Nndl4c dl4y cb0 vss vss nmos_lvt l=20n nfin=2
Npdl4i sl4 slb4 vddq vddq pmos_lvt l=20n nfin=2
Nndl4i sl4 slb4 vss vss nmos_lvt l=20n nfin=2
Npdl50 slb5 code0 vddq vddq pmos_lvt l=20n nfin=1
Npdl51 slb5 cb1 vddq vddq pmos_lvt l=20n nfin=1
Npdl52 slb5 code2 vddq vddq pmos_lvt l=20n nfin=1
Nndl5a slb5 code2 dl5x vss nmos_lvt l=20n nfin=2
Nndl5b dl5x cb1 dl5y vss nmos_lvt l=20n nfin=2
Nndl5c dl5y code0 vss vss nmos_lvt l=20n nfin=2
Npdl5i sl5 slb5 vddq vddq pmos_lvt l=20n nfin=2
Nndl5i sl5 slb5 vss vss nmos_lvt l=20n nfin=2
Npdl60 slb6 cb0 vddq vddq pmos_lvt l=20n nfin=1
Npdl61 slb6 code1 vddq vddq pmos_lvt l=20n nfin=1
Npdl62 slb6 code2 vddq vddq pmos_lvt l=20n nfin=1
Nndl6a slb6 code2 dl6x vss nmos_lvt l=20n nfin=2
Nndl6b dl6x code1 dl6y vss nmos_lvt l=20n nfin=2
Nndl6c dl6y cb0 vss vss nmos_lvt l=20n nfin=2
Npdl6i sl6 slb6 vddq vddq pmos_lvt l=20n nfin=2
Nndl6i sl6 slb6 vss vss nmos_lvt l=20n nfin=2
Npdl70 slb7 code0 vddq vddq pmos_lvt l=20n nfin=1
Npdl71 slb7 code1 vddq vddq pmos_lvt l=20n nfin=1
Npdl72 slb7 code2 vddq vddq pmos_lvt l=20n nfin=1
Nndl7a slb7 code2 dl7x vss nmos_lvt l=20n nfin=2
Nndl7b dl7x code1 dl7y vss nmos_lvt l=20n nfin=2
Nndl7c dl7y code0 vss vss nmos_lvt l=20n nfin=2
Npdl7i sl7 slb7 vddq vddq pmos_lvt l=20n nfin=2
Nndl7i sl7 slb7 vss vss nmos_lvt l=20n nfin=2

* decode code5..3 to the group selects
Npdh00 shb0 cb3 vddq vddq pmos_lvt l=20n nfin=1
Npdh01 shb0 cb4 vddq vddq pmos_lvt l=20n nfin=1
Npdh02 shb0 cb5 vddq vddq pmos_lvt l=20n nfin=1
Nndh0a shb0 cb5 dh0x vss nmos_lvt l=20n nfin=2
Nndh0b dh0x cb4 dh0y vss nmos_lvt l=20n nfin=2
Nndh0c dh0y cb3 vss vss nmos_lvt l=20n nfin=2
Npdh0i sh0 shb0 vddq vddq pmos_lvt l=20n nfin=2
Nndh0i sh0 shb0 vss vss nmos_lvt l=20n nfin=2
Npdh10 shb1 code3 vddq vddq pmos_lvt l=20n nfin=1
Npdh11 shb1 cb4 vddq vddq pmos_lvt l=20n nfin=1
Npdh12 shb1 cb5 vddq vddq pmos_lvt l=20n nfin=1
Nndh1a shb1 cb5 dh1x vss nmos_lvt l=20n nfin=2
Nndh1b dh1x cb4 dh1y vss nmos_lvt l=20n nfin=2
Nndh1c dh1y code3 vss vss nmos_lvt l=20n nfin=2
Npdh1i sh1 shb1 vddq vddq pmos_lvt l=20n nfin=2
Nndh1i sh1 shb1 vss vss nmos_lvt l=20n nfin=2
Npdh20 shb2 cb3 vddq vddq pmos_lvt l=20n nfin=1
Npdh21 shb2 code4 vddq vddq pmos_lvt l=20n nfin=1
Npdh22 shb2 cb5 vddq vddq pmos_lvt l=20n nfin=1
Nndh2a shb2 cb5 dh2x vss nmos_lvt l=20n nfin=2
Nndh2b dh2x code4 dh2y vss nmos_lvt l=20n nfin=2
Nndh2c dh2y cb3 vss vss nmos_lvt l=20n nfin=2
Npdh2i sh2 shb2 vddq vddq pmos_lvt l=20n nfin=2
Nndh2i sh2 shb2 vss vss nmos_lvt l=20n nfin=2
Npdh30 shb3 code3 vddq vddq pmos_lvt l=20n nfin=1
Npdh31 shb3 code4 vddq vddq pmos_lvt l=20n nfin=1
Npdh32 shb3 cb5 vddq vddq pmos_lvt l=20n nfin=1
Nndh3a shb3 cb5 dh3x vss nmos_lvt l=20n nfin=2
Nndh3b dh3x code4 dh3y vss nmos_lvt l=20n nfin=2
Nndh3c dh3y code3 vss vss nmos_lvt l=20n nfin=2
Npdh3i sh3 shb3 vddq vddq pmos_lvt l=20n nfin=2
Nndh3i sh3 shb3 vss vss nmos_lvt l=20n nfin=2
Npdh40 shb4 cb3 vddq vddq pmos_lvt l=20n nfin=1
Npdh41 shb4 cb4 vddq vddq pmos_lvt l=20n nfin=1
Npdh42 shb4 code5 vddq vddq pmos_lvt l=20n nfin=1
Nndh4a shb4 code5 dh4x vss nmos_lvt l=20n nfin=2
Nndh4b dh4x cb4 dh4y vss nmos_lvt l=20n nfin=2
Nndh4c dh4y cb3 vss vss nmos_lvt l=20n nfin=2
Npdh4i sh4 shb4 vddq vddq pmos_lvt l=20n nfin=2
Nndh4i sh4 shb4 vss vss nmos_lvt l=20n nfin=2
Npdh50 shb5 code3 vddq vddq pmos_lvt l=20n nfin=1
Npdh51 shb5 cb4 vddq vddq pmos_lvt l=20n nfin=1
Npdh52 shb5 code5 vddq vddq pmos_lvt l=20n nfin=1
Nndh5a shb5 code5 dh5x vss nmos_lvt l=20n nfin=2
Nndh5b dh5x cb4 dh5y vss nmos_lvt l=20n nfin=2
Nndh5c dh5y code3 vss vss nmos_lvt l=20n nfin=2
Npdh5i sh5 shb5 vddq vddq pmos_lvt l=20n nfin=2
Nndh5i sh5 shb5 vss vss nmos_lvt l=20n nfin=2
Npdh60 shb6 cb3 vddq vddq pmos_lvt l=20n nfin=1
Npdh61 shb6 code4 vddq vddq pmos_lvt l=20n nfin=1
Npdh62 shb6 code5 vddq vddq pmos_lvt l=20n nfin=1
Nndh6a shb6 code5 dh6x vss nmos_lvt l=20n nfin=2
Nndh6b dh6x code4 dh6y vss nmos_lvt l=20n nfin=2
Nndh6c dh6y cb3 vss vss nmos_lvt l=20n nfin=2
Npdh6i sh6 shb6 vddq vddq pmos_lvt l=20n nfin=2
Nndh6i sh6 shb6 vss vss nmos_lvt l=20n nfin=2
Npdh70 shb7 code3 vddq vddq pmos_lvt l=20n nfin=1
Npdh71 shb7 code4 vddq vddq pmos_lvt l=20n nfin=1
Npdh72 shb7 code5 vddq vddq pmos_lvt l=20n nfin=1
Nndh7a shb7 code5 dh7x vss nmos_lvt l=20n nfin=2
Nndh7b dh7x code4 dh7y vss nmos_lvt l=20n nfin=2
Nndh7c dh7y code3 vss vss nmos_lvt l=20n nfin=2
Npdh7i sh7 shb7 vddq vddq pmos_lvt l=20n nfin=2
Nndh7i sh7 shb7 vss vss nmos_lvt l=20n nfin=2

* first level, tap to group
Nnt0 t0 sl0 g0 vss nmos_slvt l=20n nfin=16 $ 16 fins: slvt pair is weak at mid-rail, 1.95 kohm out at ss
Npt0 t0 slb0 g0 vddq pmos_slvt l=20n nfin=16
Nnt1 t1 sl1 g0 vss nmos_slvt l=20n nfin=16
Npt1 t1 slb1 g0 vddq pmos_slvt l=20n nfin=16
Nnt2 t2 sl2 g0 vss nmos_slvt l=20n nfin=16
Npt2 t2 slb2 g0 vddq pmos_slvt l=20n nfin=16
Nnt3 t3 sl3 g0 vss nmos_slvt l=20n nfin=16
Npt3 t3 slb3 g0 vddq pmos_slvt l=20n nfin=16
Nnt4 t4 sl4 g0 vss nmos_slvt l=20n nfin=16
Npt4 t4 slb4 g0 vddq pmos_slvt l=20n nfin=16
Nnt5 t5 sl5 g0 vss nmos_slvt l=20n nfin=16
Npt5 t5 slb5 g0 vddq pmos_slvt l=20n nfin=16
Nnt6 t6 sl6 g0 vss nmos_slvt l=20n nfin=16
Npt6 t6 slb6 g0 vddq pmos_slvt l=20n nfin=16
Nnt7 t7 sl7 g0 vss nmos_slvt l=20n nfin=16
Npt7 t7 slb7 g0 vddq pmos_slvt l=20n nfin=16
Nnt8 t8 sl0 g1 vss nmos_slvt l=20n nfin=16
Npt8 t8 slb0 g1 vddq pmos_slvt l=20n nfin=16
Nnt9 t9 sl1 g1 vss nmos_slvt l=20n nfin=16
Npt9 t9 slb1 g1 vddq pmos_slvt l=20n nfin=16
Nnt10 t10 sl2 g1 vss nmos_slvt l=20n nfin=16
Npt10 t10 slb2 g1 vddq pmos_slvt l=20n nfin=16
Nnt11 t11 sl3 g1 vss nmos_slvt l=20n nfin=16
Npt11 t11 slb3 g1 vddq pmos_slvt l=20n nfin=16
Nnt12 t12 sl4 g1 vss nmos_slvt l=20n nfin=16
Npt12 t12 slb4 g1 vddq pmos_slvt l=20n nfin=16
Nnt13 t13 sl5 g1 vss nmos_slvt l=20n nfin=16
Npt13 t13 slb5 g1 vddq pmos_slvt l=20n nfin=16
Nnt14 t14 sl6 g1 vss nmos_slvt l=20n nfin=16
Npt14 t14 slb6 g1 vddq pmos_slvt l=20n nfin=16
Nnt15 t15 sl7 g1 vss nmos_slvt l=20n nfin=16
Npt15 t15 slb7 g1 vddq pmos_slvt l=20n nfin=16
Nnt16 t16 sl0 g2 vss nmos_slvt l=20n nfin=16
Npt16 t16 slb0 g2 vddq pmos_slvt l=20n nfin=16
Nnt17 t17 sl1 g2 vss nmos_slvt l=20n nfin=16
Npt17 t17 slb1 g2 vddq pmos_slvt l=20n nfin=16
Nnt18 t18 sl2 g2 vss nmos_slvt l=20n nfin=16
Npt18 t18 slb2 g2 vddq pmos_slvt l=20n nfin=16
Nnt19 t19 sl3 g2 vss nmos_slvt l=20n nfin=16
Npt19 t19 slb3 g2 vddq pmos_slvt l=20n nfin=16
Nnt20 t20 sl4 g2 vss nmos_slvt l=20n nfin=16
Npt20 t20 slb4 g2 vddq pmos_slvt l=20n nfin=16
Nnt21 t21 sl5 g2 vss nmos_slvt l=20n nfin=16
Npt21 t21 slb5 g2 vddq pmos_slvt l=20n nfin=16
Nnt22 t22 sl6 g2 vss nmos_slvt l=20n nfin=16
Npt22 t22 slb6 g2 vddq pmos_slvt l=20n nfin=16
Nnt23 t23 sl7 g2 vss nmos_slvt l=20n nfin=16
Npt23 t23 slb7 g2 vddq pmos_slvt l=20n nfin=16
Nnt24 t24 sl0 g3 vss nmos_slvt l=20n nfin=16
Npt24 t24 slb0 g3 vddq pmos_slvt l=20n nfin=16
Nnt25 t25 sl1 g3 vss nmos_slvt l=20n nfin=16
Npt25 t25 slb1 g3 vddq pmos_slvt l=20n nfin=16
Nnt26 t26 sl2 g3 vss nmos_slvt l=20n nfin=16
Npt26 t26 slb2 g3 vddq pmos_slvt l=20n nfin=16
Nnt27 t27 sl3 g3 vss nmos_slvt l=20n nfin=16
Npt27 t27 slb3 g3 vddq pmos_slvt l=20n nfin=16
Nnt28 t28 sl4 g3 vss nmos_slvt l=20n nfin=16
Npt28 t28 slb4 g3 vddq pmos_slvt l=20n nfin=16
Nnt29 t29 sl5 g3 vss nmos_slvt l=20n nfin=16
Npt29 t29 slb5 g3 vddq pmos_slvt l=20n nfin=16
Nnt30 t30 sl6 g3 vss nmos_slvt l=20n nfin=16
Npt30 t30 slb6 g3 vddq pmos_slvt l=20n nfin=16
Nnt31 t31 sl7 g3 vss nmos_slvt l=20n nfin=16
Npt31 t31 slb7 g3 vddq pmos_slvt l=20n nfin=16
Nnt32 t32 sl0 g4 vss nmos_slvt l=20n nfin=16
Npt32 t32 slb0 g4 vddq pmos_slvt l=20n nfin=16
Nnt33 t33 sl1 g4 vss nmos_slvt l=20n nfin=16
Npt33 t33 slb1 g4 vddq pmos_slvt l=20n nfin=16
Nnt34 t34 sl2 g4 vss nmos_slvt l=20n nfin=16
Npt34 t34 slb2 g4 vddq pmos_slvt l=20n nfin=16
Nnt35 t35 sl3 g4 vss nmos_slvt l=20n nfin=16
Npt35 t35 slb3 g4 vddq pmos_slvt l=20n nfin=16
Nnt36 t36 sl4 g4 vss nmos_slvt l=20n nfin=16
Npt36 t36 slb4 g4 vddq pmos_slvt l=20n nfin=16
Nnt37 t37 sl5 g4 vss nmos_slvt l=20n nfin=16
Npt37 t37 slb5 g4 vddq pmos_slvt l=20n nfin=16
Nnt38 t38 sl6 g4 vss nmos_slvt l=20n nfin=16
Npt38 t38 slb6 g4 vddq pmos_slvt l=20n nfin=16
Nnt39 t39 sl7 g4 vss nmos_slvt l=20n nfin=16
Npt39 t39 slb7 g4 vddq pmos_slvt l=20n nfin=16
Nnt40 t40 sl0 g5 vss nmos_slvt l=20n nfin=16
Npt40 t40 slb0 g5 vddq pmos_slvt l=20n nfin=16
Nnt41 t41 sl1 g5 vss nmos_slvt l=20n nfin=16
Npt41 t41 slb1 g5 vddq pmos_slvt l=20n nfin=16
Nnt42 t42 sl2 g5 vss nmos_slvt l=20n nfin=16
Npt42 t42 slb2 g5 vddq pmos_slvt l=20n nfin=16
Nnt43 t43 sl3 g5 vss nmos_slvt l=20n nfin=16
Npt43 t43 slb3 g5 vddq pmos_slvt l=20n nfin=16
Nnt44 t44 sl4 g5 vss nmos_slvt l=20n nfin=16
Npt44 t44 slb4 g5 vddq pmos_slvt l=20n nfin=16
Nnt45 t45 sl5 g5 vss nmos_slvt l=20n nfin=16
Npt45 t45 slb5 g5 vddq pmos_slvt l=20n nfin=16
Nnt46 t46 sl6 g5 vss nmos_slvt l=20n nfin=16
Npt46 t46 slb6 g5 vddq pmos_slvt l=20n nfin=16
Nnt47 t47 sl7 g5 vss nmos_slvt l=20n nfin=16
Npt47 t47 slb7 g5 vddq pmos_slvt l=20n nfin=16
Nnt48 t48 sl0 g6 vss nmos_slvt l=20n nfin=16
Npt48 t48 slb0 g6 vddq pmos_slvt l=20n nfin=16
Nnt49 t49 sl1 g6 vss nmos_slvt l=20n nfin=16
Npt49 t49 slb1 g6 vddq pmos_slvt l=20n nfin=16
Nnt50 t50 sl2 g6 vss nmos_slvt l=20n nfin=16
Npt50 t50 slb2 g6 vddq pmos_slvt l=20n nfin=16
Nnt51 t51 sl3 g6 vss nmos_slvt l=20n nfin=16
Npt51 t51 slb3 g6 vddq pmos_slvt l=20n nfin=16
Nnt52 t52 sl4 g6 vss nmos_slvt l=20n nfin=16
Npt52 t52 slb4 g6 vddq pmos_slvt l=20n nfin=16
Nnt53 t53 sl5 g6 vss nmos_slvt l=20n nfin=16
Npt53 t53 slb5 g6 vddq pmos_slvt l=20n nfin=16
Nnt54 t54 sl6 g6 vss nmos_slvt l=20n nfin=16
Npt54 t54 slb6 g6 vddq pmos_slvt l=20n nfin=16
Nnt55 t55 sl7 g6 vss nmos_slvt l=20n nfin=16
Npt55 t55 slb7 g6 vddq pmos_slvt l=20n nfin=16
Nnt56 t56 sl0 g7 vss nmos_slvt l=20n nfin=16
Npt56 t56 slb0 g7 vddq pmos_slvt l=20n nfin=16
Nnt57 t57 sl1 g7 vss nmos_slvt l=20n nfin=16
Npt57 t57 slb1 g7 vddq pmos_slvt l=20n nfin=16
Nnt58 t58 sl2 g7 vss nmos_slvt l=20n nfin=16
Npt58 t58 slb2 g7 vddq pmos_slvt l=20n nfin=16
Nnt59 t59 sl3 g7 vss nmos_slvt l=20n nfin=16
Npt59 t59 slb3 g7 vddq pmos_slvt l=20n nfin=16
Nnt60 t60 sl4 g7 vss nmos_slvt l=20n nfin=16
Npt60 t60 slb4 g7 vddq pmos_slvt l=20n nfin=16
Nnt61 t61 sl5 g7 vss nmos_slvt l=20n nfin=16
Npt61 t61 slb5 g7 vddq pmos_slvt l=20n nfin=16
Nnt62 t62 sl6 g7 vss nmos_slvt l=20n nfin=16
Npt62 t62 slb6 g7 vddq pmos_slvt l=20n nfin=16
Nnt63 t63 sl7 g7 vss nmos_slvt l=20n nfin=16
Npt63 t63 slb7 g7 vddq pmos_slvt l=20n nfin=16

* second level, group to output
Nng0 g0 sh0 vref vss nmos_slvt l=20n nfin=24
Npg0 g0 shb0 vref vddq pmos_slvt l=20n nfin=16
Nng1 g1 sh1 vref vss nmos_slvt l=20n nfin=24
Npg1 g1 shb1 vref vddq pmos_slvt l=20n nfin=16
Nng2 g2 sh2 vref vss nmos_slvt l=20n nfin=24
Npg2 g2 shb2 vref vddq pmos_slvt l=20n nfin=16
Nng3 g3 sh3 vref vss nmos_slvt l=20n nfin=24
Npg3 g3 shb3 vref vddq pmos_slvt l=20n nfin=16
Nng4 g4 sh4 vref vss nmos_slvt l=20n nfin=24
Npg4 g4 shb4 vref vddq pmos_slvt l=20n nfin=16
Nng5 g5 sh5 vref vss nmos_slvt l=20n nfin=24
Npg5 g5 shb5 vref vddq pmos_slvt l=20n nfin=16
Nng6 g6 sh6 vref vss nmos_slvt l=20n nfin=24
Npg6 g6 shb6 vref vddq pmos_slvt l=20n nfin=16
Nng7 g7 sh7 vref vss nmos_slvt l=20n nfin=24
Npg7 g7 shb7 vref vddq pmos_slvt l=20n nfin=16

* internal wiring
Ct0 t0 vss {0.15f*cscale*wscale}
Ct1 t1 vss {0.15f*cscale*wscale}
Ct2 t2 vss {0.15f*cscale*wscale}
Ct3 t3 vss {0.15f*cscale*wscale}
Ct4 t4 vss {0.15f*cscale*wscale}
Ct5 t5 vss {0.15f*cscale*wscale}
Ct6 t6 vss {0.15f*cscale*wscale}
Ct7 t7 vss {0.15f*cscale*wscale}
Ct8 t8 vss {0.15f*cscale*wscale}
Ct9 t9 vss {0.15f*cscale*wscale}
Ct10 t10 vss {0.15f*cscale*wscale}
Ct11 t11 vss {0.15f*cscale*wscale}
Ct12 t12 vss {0.15f*cscale*wscale}
Ct13 t13 vss {0.15f*cscale*wscale}
Ct14 t14 vss {0.15f*cscale*wscale}
Ct15 t15 vss {0.15f*cscale*wscale}
Ct16 t16 vss {0.15f*cscale*wscale}
Ct17 t17 vss {0.15f*cscale*wscale}
Ct18 t18 vss {0.15f*cscale*wscale}
Ct19 t19 vss {0.15f*cscale*wscale}
Ct20 t20 vss {0.15f*cscale*wscale}
Ct21 t21 vss {0.15f*cscale*wscale}
Ct22 t22 vss {0.15f*cscale*wscale}
Ct23 t23 vss {0.15f*cscale*wscale}
Ct24 t24 vss {0.15f*cscale*wscale}
Ct25 t25 vss {0.15f*cscale*wscale}
Ct26 t26 vss {0.15f*cscale*wscale}
Ct27 t27 vss {0.15f*cscale*wscale}
Ct28 t28 vss {0.15f*cscale*wscale}
Ct29 t29 vss {0.15f*cscale*wscale}
Ct30 t30 vss {0.15f*cscale*wscale}
Ct31 t31 vss {0.15f*cscale*wscale}
Ct32 t32 vss {0.15f*cscale*wscale}
Ct33 t33 vss {0.15f*cscale*wscale}
Ct34 t34 vss {0.15f*cscale*wscale}
Ct35 t35 vss {0.15f*cscale*wscale}
Ct36 t36 vss {0.15f*cscale*wscale}
Ct37 t37 vss {0.15f*cscale*wscale}
Ct38 t38 vss {0.15f*cscale*wscale}
Ct39 t39 vss {0.15f*cscale*wscale}
Ct40 t40 vss {0.15f*cscale*wscale}
Ct41 t41 vss {0.15f*cscale*wscale}
Ct42 t42 vss {0.15f*cscale*wscale}
Ct43 t43 vss {0.15f*cscale*wscale}
Ct44 t44 vss {0.15f*cscale*wscale}
Ct45 t45 vss {0.15f*cscale*wscale}
Ct46 t46 vss {0.15f*cscale*wscale}
Ct47 t47 vss {0.15f*cscale*wscale}
Ct48 t48 vss {0.15f*cscale*wscale}
Ct49 t49 vss {0.15f*cscale*wscale}
Ct50 t50 vss {0.15f*cscale*wscale}
Ct51 t51 vss {0.15f*cscale*wscale}
Ct52 t52 vss {0.15f*cscale*wscale}
Ct53 t53 vss {0.15f*cscale*wscale}
Ct54 t54 vss {0.15f*cscale*wscale}
Ct55 t55 vss {0.15f*cscale*wscale}
Ct56 t56 vss {0.15f*cscale*wscale}
Ct57 t57 vss {0.15f*cscale*wscale}
Ct58 t58 vss {0.15f*cscale*wscale}
Ct59 t59 vss {0.15f*cscale*wscale}
Ct60 t60 vss {0.15f*cscale*wscale}
Ct61 t61 vss {0.15f*cscale*wscale}
Ct62 t62 vss {0.15f*cscale*wscale}
Ct63 t63 vss {0.15f*cscale*wscale}
Cg0 g0 vss {0.15f*cscale*wscale}
Cg1 g1 vss {0.15f*cscale*wscale}
Cg2 g2 vss {0.15f*cscale*wscale}
Cg3 g3 vss {0.15f*cscale*wscale}
Cg4 g4 vss {0.15f*cscale*wscale}
Cg5 g5 vss {0.15f*cscale*wscale}
Cg6 g6 vss {0.15f*cscale*wscale}
Cg7 g7 vss {0.15f*cscale*wscale}
Ccb0 cb0 vss {0.15f*cscale*wscale}
Ccb1 cb1 vss {0.15f*cscale*wscale}
Ccb2 cb2 vss {0.15f*cscale*wscale}
Ccb3 cb3 vss {0.15f*cscale*wscale}
Ccb4 cb4 vss {0.15f*cscale*wscale}
Ccb5 cb5 vss {0.15f*cscale*wscale}
Csl0 sl0 vss {0.15f*cscale*wscale}
Cslb0 slb0 vss {0.15f*cscale*wscale}
Cdl0x dl0x vss {0.15f*cscale*wscale}
Cdl0y dl0y vss {0.15f*cscale*wscale}
Csl1 sl1 vss {0.15f*cscale*wscale}
Cslb1 slb1 vss {0.15f*cscale*wscale}
Cdl1x dl1x vss {0.15f*cscale*wscale}
Cdl1y dl1y vss {0.15f*cscale*wscale}
Csl2 sl2 vss {0.15f*cscale*wscale}
Cslb2 slb2 vss {0.15f*cscale*wscale}
Cdl2x dl2x vss {0.15f*cscale*wscale}
Cdl2y dl2y vss {0.15f*cscale*wscale}
Csl3 sl3 vss {0.15f*cscale*wscale}
Cslb3 slb3 vss {0.15f*cscale*wscale}
Cdl3x dl3x vss {0.15f*cscale*wscale}
Cdl3y dl3y vss {0.15f*cscale*wscale}
Csl4 sl4 vss {0.15f*cscale*wscale}
Cslb4 slb4 vss {0.15f*cscale*wscale}
Cdl4x dl4x vss {0.15f*cscale*wscale}
Cdl4y dl4y vss {0.15f*cscale*wscale}
Csl5 sl5 vss {0.15f*cscale*wscale}
Cslb5 slb5 vss {0.15f*cscale*wscale}
Cdl5x dl5x vss {0.15f*cscale*wscale}
Cdl5y dl5y vss {0.15f*cscale*wscale}
Csl6 sl6 vss {0.15f*cscale*wscale}
Cslb6 slb6 vss {0.15f*cscale*wscale}
Cdl6x dl6x vss {0.15f*cscale*wscale}
Cdl6y dl6y vss {0.15f*cscale*wscale}
Csl7 sl7 vss {0.15f*cscale*wscale}
Cslb7 slb7 vss {0.15f*cscale*wscale}
Cdl7x dl7x vss {0.15f*cscale*wscale}
Cdl7y dl7y vss {0.15f*cscale*wscale}
Csh0 sh0 vss {0.15f*cscale*wscale}
Cshb0 shb0 vss {0.15f*cscale*wscale}
Cdh0x dh0x vss {0.15f*cscale*wscale}
Cdh0y dh0y vss {0.15f*cscale*wscale}
Csh1 sh1 vss {0.15f*cscale*wscale}
Cshb1 shb1 vss {0.15f*cscale*wscale}
Cdh1x dh1x vss {0.15f*cscale*wscale}
Cdh1y dh1y vss {0.15f*cscale*wscale}
Csh2 sh2 vss {0.15f*cscale*wscale}
Cshb2 shb2 vss {0.15f*cscale*wscale}
Cdh2x dh2x vss {0.15f*cscale*wscale}
Cdh2y dh2y vss {0.15f*cscale*wscale}
Csh3 sh3 vss {0.15f*cscale*wscale}
Cshb3 shb3 vss {0.15f*cscale*wscale}
Cdh3x dh3x vss {0.15f*cscale*wscale}
Cdh3y dh3y vss {0.15f*cscale*wscale}
Csh4 sh4 vss {0.15f*cscale*wscale}
Cshb4 shb4 vss {0.15f*cscale*wscale}
Cdh4x dh4x vss {0.15f*cscale*wscale}
Cdh4y dh4y vss {0.15f*cscale*wscale}
Csh5 sh5 vss {0.15f*cscale*wscale}
Cshb5 shb5 vss {0.15f*cscale*wscale}
Cdh5x dh5x vss {0.15f*cscale*wscale}
Cdh5y dh5y vss {0.15f*cscale*wscale}
Csh6 sh6 vss {0.15f*cscale*wscale}
Cshb6 shb6 vss {0.15f*cscale*wscale}
Cdh6x dh6x vss {0.15f*cscale*wscale}
Cdh6y dh6y vss {0.15f*cscale*wscale}
Csh7 sh7 vss {0.15f*cscale*wscale}
Cshb7 shb7 vss {0.15f*cscale*wscale}
Cdh7x dh7x vss {0.15f*cscale*wscale}
Cdh7y dh7y vss {0.15f*cscale*wscale}
.ends rx_vref
