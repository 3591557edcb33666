* Sense bench circuit
* Shared by the offset and trim benches: one fixed cell on column 0 read through the sense core.
* The cell is row 9 of the bench array with its resistance set by rcell, so the data line carries
* exactly the devices that the replica lines copy.

* supplies and bench reference current
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
iref VDDH IREF 10u
rref VDDH IREF 10meg

* one read: the clock edge at 2 ns, through kit inverters
vsen a_sen 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xisen sen a_sen VDD 0 sg13g2_inv_1
vtr0 a_tr0 0 {vdd*(1-trim_bit0)}
vtr1 a_tr1 0 {vdd*(1-trim_bit1)}
vtr2 a_tr2 0 {vdd*(1-trim_bit2)}
vtr3 a_tr3 0 {vdd*(1-trim_bit3)}
xitr0 tr0 a_tr0 VDD 0 sg13g2_inv_1
xitr1 tr1 a_tr1 VDD 0 sg13g2_inv_1
xitr2 tr2 a_tr2 VDD 0 sg13g2_inv_1
xitr3 tr3 a_tr3 VDD 0 sg13g2_inv_1

* write driver idle
vwr a_wr 0 {vdd}
xiwr wr_off a_wr VDD 0 sg13g2_inv_1

* word line of the read after wl_go, as the column control gates it
xwlg wl_en sen wl_go VDD 0 sg13g2_and2_1

* data path: column 0 selected, fifteen load columns off
xwl wl_en wl wlb VDD VDDH 0 wl_driver
xcd sen cs0 csb0 VDD VDDH 0 wl_driver
xcs0 bl0 sl0 blc slc cs0 csb0 0 col_select
xcsl bll sll blc slc 0 VDDH 0 col_select m=15
xret slc ret rets read_return
xwd blc slc IREF wr_off wr_off wr_off wr_off VDD VDDH 0 write_driver
xkeep sen wr_off wr_off blc slc VDD VDDH 0 keep line_keeper
xck0 bl0 sl0 cs0 VDDH 0 col_keeper
xckl bll sll 0 VDDH 0 col_keeper m=15
xsense blc rets ret sen sen tr0 tr1 tr2 tr3 c0 c1 c2 c3 wl_go keep IREF VDD VDDH 0 sense_core

* array with the cell under test on row 9
xarr 0 0 0 0 0 0 0 0 0 wl 0 0 0 0 0 0 bl0 sl0 bll sll 0 bench_array rh={rcell}

* comparator loads
xl0 c0b c0 VDD 0 sg13g2_inv_1
xl1 c1b c1 VDD 0 sg13g2_inv_1
xl2 c2b c2 VDD 0 sg13g2_inv_1
xl3 c3b c3 VDD 0 sg13g2_inv_1
