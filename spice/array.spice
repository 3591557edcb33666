* Bench array, one real column and fifteen load columns

.subckt bench_array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 SL0 BLL SLL VSS
+ st0=0 st1=0 st2=0 st3=0 st4=0 st5=0 st6=0 st7=0
+ st8=0 st9=0 st10=0 st11=0 st12=0 st13=0 st14=0 st15=0
+ rl=1.5k ru=7.2k rh=50k

* place column 0 with planted L, U, H and weak cells
Xcell0 BL0 SL0 WL0 VSS bitcell state={st0}
Xcell1 BL0 SL0 WL1 VSS bitcell state={st1}
Xcell2 BL0 SL0 WL2 VSS bitcell state={st2}
Xcell3 BL0 SL0 WL3 VSS bitcell state={st3}
Xcell4 BL0 SL0 WL4 VSS bitcell state={st4}
Xcell5 BL0 SL0 WL5 VSS bitcell mode=2 rfixed={rl}
Xcell6 BL0 SL0 WL6 VSS bitcell mode=2 rfixed={ru}
Xcell7 BL0 SL0 WL7 VSS bitcell state={st7}
Xcell8 BL0 SL0 WL8 VSS bitcell state={st8}
Xcell9 BL0 SL0 WL9 VSS bitcell mode=2 rfixed={rh}
Xcell10 BL0 SL0 WL10 VSS bitcell state={st10}
Xcell11 BL0 SL0 WL11 VSS bitcell state={st11}
Xcell12 BL0 SL0 WL12 VSS bitcell mode=1 state={st12}
Xcell13 BL0 SL0 WL13 VSS bitcell state={st13}
Xcell14 BL0 SL0 WL14 VSS bitcell state={st14}
Xcell15 BL0 SL0 WL15 VSS bitcell state={st15}

* lump the fifteen load columns on each word line
* Cell node wire loads are fifteen times the bit cell's 0.5 fF.
* The load junction is the MTJ model fixed at RP rather than rppd,
* so it stays flat over temperature and resistor corners like the cells.
.model mtj_load mtj
Nload0 BLL load0 mtj_load mode=2 rfixed=5k m=15
Xload0 load0 WL0 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load0 load0 VSS 7.5f
Nload1 BLL load1 mtj_load mode=2 rfixed=5k m=15
Xload1 load1 WL1 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load1 load1 VSS 7.5f
Nload2 BLL load2 mtj_load mode=2 rfixed=5k m=15
Xload2 load2 WL2 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load2 load2 VSS 7.5f
Nload3 BLL load3 mtj_load mode=2 rfixed=5k m=15
Xload3 load3 WL3 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load3 load3 VSS 7.5f
Nload4 BLL load4 mtj_load mode=2 rfixed=5k m=15
Xload4 load4 WL4 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load4 load4 VSS 7.5f
Nload5 BLL load5 mtj_load mode=2 rfixed=5k m=15
Xload5 load5 WL5 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load5 load5 VSS 7.5f
Nload6 BLL load6 mtj_load mode=2 rfixed=5k m=15
Xload6 load6 WL6 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load6 load6 VSS 7.5f
Nload7 BLL load7 mtj_load mode=2 rfixed=5k m=15
Xload7 load7 WL7 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load7 load7 VSS 7.5f
Nload8 BLL load8 mtj_load mode=2 rfixed=5k m=15
Xload8 load8 WL8 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load8 load8 VSS 7.5f
Nload9 BLL load9 mtj_load mode=2 rfixed=5k m=15
Xload9 load9 WL9 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load9 load9 VSS 7.5f
Nload10 BLL load10 mtj_load mode=2 rfixed=5k m=15
Xload10 load10 WL10 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load10 load10 VSS 7.5f
Nload11 BLL load11 mtj_load mode=2 rfixed=5k m=15
Xload11 load11 WL11 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load11 load11 VSS 7.5f
Nload12 BLL load12 mtj_load mode=2 rfixed=5k m=15
Xload12 load12 WL12 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load12 load12 VSS 7.5f
Nload13 BLL load13 mtj_load mode=2 rfixed=5k m=15
Xload13 load13 WL13 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load13 load13 VSS 7.5f
Nload14 BLL load14 mtj_load mode=2 rfixed=5k m=15
Xload14 load14 WL14 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load14 load14 VSS 7.5f
Nload15 BLL load15 mtj_load mode=2 rfixed=5k m=15
Xload15 load15 WL15 SLL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=15
Cwire_load15 load15 VSS 7.5f

* add wire loads, 24 um of line at 0.25 fF/um with cell landings
Cwire_bl0 BL0 VSS 6f
Cwire_sl0 SL0 VSS 6f
* add fifteen such lines each
Cwire_bll BLL VSS 90f
Cwire_sll SLL VSS 90f
.ends bench_array
