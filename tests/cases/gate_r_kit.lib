* ==============================================================================================================
* gate_r_kit: excerpts in the kit's forms for sienca/gate_r.py's readers (not the kit's values)
* ==============================================================================================================
* A subcircuit header with its rfmode default, two cards (the second sets rshg and rgo, the first leaves them to
* PSP's defaults) and PSP 103's parameter declarations.
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 as=0 ad=0 rfmode=1 pre_layout=1
.ends

.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ swgeo         =  1.0                         swigate       =  1.0
* a comment line: rint = 99
+ fjunqd        =  0.03                        rint          =  2.5e-11
+ rvpoly        =  1e-12                       dlsil         =  0.0

.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ rint          =  3e-11                       rvpoly        =  0.0
+ rshg          =  'rfmode * 3.0'              rgo           =  'rfmode * 40.0'

`MPRnb(RGO            ,0.5        ,"Ohm"                                ,"Gate resistance")
`MPRcz(RINT           ,0.0        ,"Ohm m^2"                            ,"Contact resistance between silicide and ploy")
`MPRcz(RVPOLY         ,0.0        ,"Ohm m^2"                            ,"Vertical poly resistance")
`MPRcz(RSHG           ,0.25       ,"Ohm/sq"                             ,"Gate electrode diffusion sheet resistance")
`MPIcc(SWGEO          ,1          ,""         ,0           ,2           ,"Flag for geometrical model")
