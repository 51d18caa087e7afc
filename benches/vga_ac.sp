* vga gain and bandwidth at every gain code

Vdd vdd 0 {vdd}
Vss vss 0 0

* codes and enable through kit inverters
Xone vss vdd vss one INVx1_ASAP7_75t_R
Xzero vss vdd vdd zero INVx1_ASAP7_75t_R

* s2d-like source, 250 Ohm per side
Vcm cm 0 {vdd-0.16}

Vp00 sp00 cm dc 0 ac 0.5
Vn00 sn00 cm dc 0 ac 0.5 180
Rp00 sp00 ip00 {250*rscale}
Rn00 sn00 in00 {250*rscale}
Ib00 vdd ib00 {0.35/(17.5k*rscale)}
X00 ip00 in00 op00 on00 zero zero zero zero zero one ib00 vdd vss vga
Cp00 op00 vss 6f
Cn00 on00 vss 6f

Vp01 sp01 cm dc 0 ac 0.5
Vn01 sn01 cm dc 0 ac 0.5 180
Rp01 sp01 ip01 {250*rscale}
Rn01 sn01 in01 {250*rscale}
Ib01 vdd ib01 {0.35/(17.5k*rscale)}
X01 ip01 in01 op01 on01 zero zero zero zero one one ib01 vdd vss vga
Cp01 op01 vss 6f
Cn01 on01 vss 6f

Vp02 sp02 cm dc 0 ac 0.5
Vn02 sn02 cm dc 0 ac 0.5 180
Rp02 sp02 ip02 {250*rscale}
Rn02 sn02 in02 {250*rscale}
Ib02 vdd ib02 {0.35/(17.5k*rscale)}
X02 ip02 in02 op02 on02 zero zero zero one zero one ib02 vdd vss vga
Cp02 op02 vss 6f
Cn02 on02 vss 6f

Vp03 sp03 cm dc 0 ac 0.5
Vn03 sn03 cm dc 0 ac 0.5 180
Rp03 sp03 ip03 {250*rscale}
Rn03 sn03 in03 {250*rscale}
Ib03 vdd ib03 {0.35/(17.5k*rscale)}
X03 ip03 in03 op03 on03 zero zero zero one one one ib03 vdd vss vga
Cp03 op03 vss 6f
Cn03 on03 vss 6f

Vp04 sp04 cm dc 0 ac 0.5
Vn04 sn04 cm dc 0 ac 0.5 180
Rp04 sp04 ip04 {250*rscale}
Rn04 sn04 in04 {250*rscale}
Ib04 vdd ib04 {0.35/(17.5k*rscale)}
X04 ip04 in04 op04 on04 zero zero one zero zero one ib04 vdd vss vga
Cp04 op04 vss 6f
Cn04 on04 vss 6f

Vp05 sp05 cm dc 0 ac 0.5
Vn05 sn05 cm dc 0 ac 0.5 180
Rp05 sp05 ip05 {250*rscale}
Rn05 sn05 in05 {250*rscale}
Ib05 vdd ib05 {0.35/(17.5k*rscale)}
X05 ip05 in05 op05 on05 zero zero one zero one one ib05 vdd vss vga
Cp05 op05 vss 6f
Cn05 on05 vss 6f

Vp06 sp06 cm dc 0 ac 0.5
Vn06 sn06 cm dc 0 ac 0.5 180
Rp06 sp06 ip06 {250*rscale}
Rn06 sn06 in06 {250*rscale}
Ib06 vdd ib06 {0.35/(17.5k*rscale)}
X06 ip06 in06 op06 on06 zero zero one one zero one ib06 vdd vss vga
Cp06 op06 vss 6f
Cn06 on06 vss 6f

Vp07 sp07 cm dc 0 ac 0.5
Vn07 sn07 cm dc 0 ac 0.5 180
Rp07 sp07 ip07 {250*rscale}
Rn07 sn07 in07 {250*rscale}
Ib07 vdd ib07 {0.35/(17.5k*rscale)}
X07 ip07 in07 op07 on07 zero zero one one one one ib07 vdd vss vga
Cp07 op07 vss 6f
Cn07 on07 vss 6f

Vp08 sp08 cm dc 0 ac 0.5
Vn08 sn08 cm dc 0 ac 0.5 180
Rp08 sp08 ip08 {250*rscale}
Rn08 sn08 in08 {250*rscale}
Ib08 vdd ib08 {0.35/(17.5k*rscale)}
X08 ip08 in08 op08 on08 zero one zero zero zero one ib08 vdd vss vga
Cp08 op08 vss 6f
Cn08 on08 vss 6f

Vp09 sp09 cm dc 0 ac 0.5
Vn09 sn09 cm dc 0 ac 0.5 180
Rp09 sp09 ip09 {250*rscale}
Rn09 sn09 in09 {250*rscale}
Ib09 vdd ib09 {0.35/(17.5k*rscale)}
X09 ip09 in09 op09 on09 zero one zero zero one one ib09 vdd vss vga
Cp09 op09 vss 6f
Cn09 on09 vss 6f

Vp10 sp10 cm dc 0 ac 0.5
Vn10 sn10 cm dc 0 ac 0.5 180
Rp10 sp10 ip10 {250*rscale}
Rn10 sn10 in10 {250*rscale}
Ib10 vdd ib10 {0.35/(17.5k*rscale)}
X10 ip10 in10 op10 on10 zero one zero one zero one ib10 vdd vss vga
Cp10 op10 vss 6f
Cn10 on10 vss 6f

Vp11 sp11 cm dc 0 ac 0.5
Vn11 sn11 cm dc 0 ac 0.5 180
Rp11 sp11 ip11 {250*rscale}
Rn11 sn11 in11 {250*rscale}
Ib11 vdd ib11 {0.35/(17.5k*rscale)}
X11 ip11 in11 op11 on11 zero one zero one one one ib11 vdd vss vga
Cp11 op11 vss 6f
Cn11 on11 vss 6f

Vp12 sp12 cm dc 0 ac 0.5
Vn12 sn12 cm dc 0 ac 0.5 180
Rp12 sp12 ip12 {250*rscale}
Rn12 sn12 in12 {250*rscale}
Ib12 vdd ib12 {0.35/(17.5k*rscale)}
X12 ip12 in12 op12 on12 zero one one zero zero one ib12 vdd vss vga
Cp12 op12 vss 6f
Cn12 on12 vss 6f

Vp13 sp13 cm dc 0 ac 0.5
Vn13 sn13 cm dc 0 ac 0.5 180
Rp13 sp13 ip13 {250*rscale}
Rn13 sn13 in13 {250*rscale}
Ib13 vdd ib13 {0.35/(17.5k*rscale)}
X13 ip13 in13 op13 on13 zero one one zero one one ib13 vdd vss vga
Cp13 op13 vss 6f
Cn13 on13 vss 6f

Vp14 sp14 cm dc 0 ac 0.5
Vn14 sn14 cm dc 0 ac 0.5 180
Rp14 sp14 ip14 {250*rscale}
Rn14 sn14 in14 {250*rscale}
Ib14 vdd ib14 {0.35/(17.5k*rscale)}
X14 ip14 in14 op14 on14 zero one one one zero one ib14 vdd vss vga
Cp14 op14 vss 6f
Cn14 on14 vss 6f

Vp15 sp15 cm dc 0 ac 0.5
Vn15 sn15 cm dc 0 ac 0.5 180
Rp15 sp15 ip15 {250*rscale}
Rn15 sn15 in15 {250*rscale}
Ib15 vdd ib15 {0.35/(17.5k*rscale)}
X15 ip15 in15 op15 on15 zero one one one one one ib15 vdd vss vga
Cp15 op15 vss 6f
Cn15 on15 vss 6f

Vp16 sp16 cm dc 0 ac 0.5
Vn16 sn16 cm dc 0 ac 0.5 180
Rp16 sp16 ip16 {250*rscale}
Rn16 sn16 in16 {250*rscale}
Ib16 vdd ib16 {0.35/(17.5k*rscale)}
X16 ip16 in16 op16 on16 one zero zero zero zero one ib16 vdd vss vga
Cp16 op16 vss 6f
Cn16 on16 vss 6f

Vp17 sp17 cm dc 0 ac 0.5
Vn17 sn17 cm dc 0 ac 0.5 180
Rp17 sp17 ip17 {250*rscale}
Rn17 sn17 in17 {250*rscale}
Ib17 vdd ib17 {0.35/(17.5k*rscale)}
X17 ip17 in17 op17 on17 one zero zero zero one one ib17 vdd vss vga
Cp17 op17 vss 6f
Cn17 on17 vss 6f

Vp18 sp18 cm dc 0 ac 0.5
Vn18 sn18 cm dc 0 ac 0.5 180
Rp18 sp18 ip18 {250*rscale}
Rn18 sn18 in18 {250*rscale}
Ib18 vdd ib18 {0.35/(17.5k*rscale)}
X18 ip18 in18 op18 on18 one zero zero one zero one ib18 vdd vss vga
Cp18 op18 vss 6f
Cn18 on18 vss 6f

Vp19 sp19 cm dc 0 ac 0.5
Vn19 sn19 cm dc 0 ac 0.5 180
Rp19 sp19 ip19 {250*rscale}
Rn19 sn19 in19 {250*rscale}
Ib19 vdd ib19 {0.35/(17.5k*rscale)}
X19 ip19 in19 op19 on19 one zero zero one one one ib19 vdd vss vga
Cp19 op19 vss 6f
Cn19 on19 vss 6f

Vp20 sp20 cm dc 0 ac 0.5
Vn20 sn20 cm dc 0 ac 0.5 180
Rp20 sp20 ip20 {250*rscale}
Rn20 sn20 in20 {250*rscale}
Ib20 vdd ib20 {0.35/(17.5k*rscale)}
X20 ip20 in20 op20 on20 one zero one zero zero one ib20 vdd vss vga
Cp20 op20 vss 6f
Cn20 on20 vss 6f

Vp21 sp21 cm dc 0 ac 0.5
Vn21 sn21 cm dc 0 ac 0.5 180
Rp21 sp21 ip21 {250*rscale}
Rn21 sn21 in21 {250*rscale}
Ib21 vdd ib21 {0.35/(17.5k*rscale)}
X21 ip21 in21 op21 on21 one zero one zero one one ib21 vdd vss vga
Cp21 op21 vss 6f
Cn21 on21 vss 6f

Vp22 sp22 cm dc 0 ac 0.5
Vn22 sn22 cm dc 0 ac 0.5 180
Rp22 sp22 ip22 {250*rscale}
Rn22 sn22 in22 {250*rscale}
Ib22 vdd ib22 {0.35/(17.5k*rscale)}
X22 ip22 in22 op22 on22 one zero one one zero one ib22 vdd vss vga
Cp22 op22 vss 6f
Cn22 on22 vss 6f

Vp23 sp23 cm dc 0 ac 0.5
Vn23 sn23 cm dc 0 ac 0.5 180
Rp23 sp23 ip23 {250*rscale}
Rn23 sn23 in23 {250*rscale}
Ib23 vdd ib23 {0.35/(17.5k*rscale)}
X23 ip23 in23 op23 on23 one zero one one one one ib23 vdd vss vga
Cp23 op23 vss 6f
Cn23 on23 vss 6f

Vp24 sp24 cm dc 0 ac 0.5
Vn24 sn24 cm dc 0 ac 0.5 180
Rp24 sp24 ip24 {250*rscale}
Rn24 sn24 in24 {250*rscale}
Ib24 vdd ib24 {0.35/(17.5k*rscale)}
X24 ip24 in24 op24 on24 one one zero zero zero one ib24 vdd vss vga
Cp24 op24 vss 6f
Cn24 on24 vss 6f

Vp25 sp25 cm dc 0 ac 0.5
Vn25 sn25 cm dc 0 ac 0.5 180
Rp25 sp25 ip25 {250*rscale}
Rn25 sn25 in25 {250*rscale}
Ib25 vdd ib25 {0.35/(17.5k*rscale)}
X25 ip25 in25 op25 on25 one one zero zero one one ib25 vdd vss vga
Cp25 op25 vss 6f
Cn25 on25 vss 6f

Vp26 sp26 cm dc 0 ac 0.5
Vn26 sn26 cm dc 0 ac 0.5 180
Rp26 sp26 ip26 {250*rscale}
Rn26 sn26 in26 {250*rscale}
Ib26 vdd ib26 {0.35/(17.5k*rscale)}
X26 ip26 in26 op26 on26 one one zero one zero one ib26 vdd vss vga
Cp26 op26 vss 6f
Cn26 on26 vss 6f

Vp27 sp27 cm dc 0 ac 0.5
Vn27 sn27 cm dc 0 ac 0.5 180
Rp27 sp27 ip27 {250*rscale}
Rn27 sn27 in27 {250*rscale}
Ib27 vdd ib27 {0.35/(17.5k*rscale)}
X27 ip27 in27 op27 on27 one one zero one one one ib27 vdd vss vga
Cp27 op27 vss 6f
Cn27 on27 vss 6f

Vp28 sp28 cm dc 0 ac 0.5
Vn28 sn28 cm dc 0 ac 0.5 180
Rp28 sp28 ip28 {250*rscale}
Rn28 sn28 in28 {250*rscale}
Ib28 vdd ib28 {0.35/(17.5k*rscale)}
X28 ip28 in28 op28 on28 one one one zero zero one ib28 vdd vss vga
Cp28 op28 vss 6f
Cn28 on28 vss 6f

Vp29 sp29 cm dc 0 ac 0.5
Vn29 sn29 cm dc 0 ac 0.5 180
Rp29 sp29 ip29 {250*rscale}
Rn29 sn29 in29 {250*rscale}
Ib29 vdd ib29 {0.35/(17.5k*rscale)}
X29 ip29 in29 op29 on29 one one one zero one one ib29 vdd vss vga
Cp29 op29 vss 6f
Cn29 on29 vss 6f

Vp30 sp30 cm dc 0 ac 0.5
Vn30 sn30 cm dc 0 ac 0.5 180
Rp30 sp30 ip30 {250*rscale}
Rn30 sn30 in30 {250*rscale}
Ib30 vdd ib30 {0.35/(17.5k*rscale)}
X30 ip30 in30 op30 on30 one one one one zero one ib30 vdd vss vga
Cp30 op30 vss 6f
Cn30 on30 vss 6f

Vp31 sp31 cm dc 0 ac 0.5
Vn31 sn31 cm dc 0 ac 0.5 180
Rp31 sp31 ip31 {250*rscale}
Rn31 sn31 in31 {250*rscale}
Ib31 vdd ib31 {0.35/(17.5k*rscale)}
X31 ip31 in31 op31 on31 one one one one one one ib31 vdd vss vga
Cp31 op31 vss 6f
Cn31 on31 vss 6f

.ac dec 40 100meg 100g

.meas ac gain00 find vdb(op00,on00) at=100meg
.meas ac peak00 max vdb(op00,on00)
.meas ac bw00 when vdb(op00,on00)='gain00-3' fall=last
.meas ac gain01 find vdb(op01,on01) at=100meg
.meas ac peak01 max vdb(op01,on01)
.meas ac bw01 when vdb(op01,on01)='gain01-3' fall=last
.meas ac gain02 find vdb(op02,on02) at=100meg
.meas ac peak02 max vdb(op02,on02)
.meas ac bw02 when vdb(op02,on02)='gain02-3' fall=last
.meas ac gain03 find vdb(op03,on03) at=100meg
.meas ac peak03 max vdb(op03,on03)
.meas ac bw03 when vdb(op03,on03)='gain03-3' fall=last
.meas ac gain04 find vdb(op04,on04) at=100meg
.meas ac peak04 max vdb(op04,on04)
.meas ac bw04 when vdb(op04,on04)='gain04-3' fall=last
.meas ac gain05 find vdb(op05,on05) at=100meg
.meas ac peak05 max vdb(op05,on05)
.meas ac bw05 when vdb(op05,on05)='gain05-3' fall=last
.meas ac gain06 find vdb(op06,on06) at=100meg
.meas ac peak06 max vdb(op06,on06)
.meas ac bw06 when vdb(op06,on06)='gain06-3' fall=last
.meas ac gain07 find vdb(op07,on07) at=100meg
.meas ac peak07 max vdb(op07,on07)
.meas ac bw07 when vdb(op07,on07)='gain07-3' fall=last
.meas ac gain08 find vdb(op08,on08) at=100meg
.meas ac peak08 max vdb(op08,on08)
.meas ac bw08 when vdb(op08,on08)='gain08-3' fall=last
.meas ac gain09 find vdb(op09,on09) at=100meg
.meas ac peak09 max vdb(op09,on09)
.meas ac bw09 when vdb(op09,on09)='gain09-3' fall=last
.meas ac gain10 find vdb(op10,on10) at=100meg
.meas ac peak10 max vdb(op10,on10)
.meas ac bw10 when vdb(op10,on10)='gain10-3' fall=last
.meas ac gain11 find vdb(op11,on11) at=100meg
.meas ac peak11 max vdb(op11,on11)
.meas ac bw11 when vdb(op11,on11)='gain11-3' fall=last
.meas ac gain12 find vdb(op12,on12) at=100meg
.meas ac peak12 max vdb(op12,on12)
.meas ac bw12 when vdb(op12,on12)='gain12-3' fall=last
.meas ac gain13 find vdb(op13,on13) at=100meg
.meas ac peak13 max vdb(op13,on13)
.meas ac bw13 when vdb(op13,on13)='gain13-3' fall=last
.meas ac gain14 find vdb(op14,on14) at=100meg
.meas ac peak14 max vdb(op14,on14)
.meas ac bw14 when vdb(op14,on14)='gain14-3' fall=last
.meas ac gain15 find vdb(op15,on15) at=100meg
.meas ac peak15 max vdb(op15,on15)
.meas ac bw15 when vdb(op15,on15)='gain15-3' fall=last
.meas ac gain16 find vdb(op16,on16) at=100meg
.meas ac peak16 max vdb(op16,on16)
.meas ac bw16 when vdb(op16,on16)='gain16-3' fall=last
.meas ac gain17 find vdb(op17,on17) at=100meg
.meas ac peak17 max vdb(op17,on17)
.meas ac bw17 when vdb(op17,on17)='gain17-3' fall=last
.meas ac gain18 find vdb(op18,on18) at=100meg
.meas ac peak18 max vdb(op18,on18)
.meas ac bw18 when vdb(op18,on18)='gain18-3' fall=last
.meas ac gain19 find vdb(op19,on19) at=100meg
.meas ac peak19 max vdb(op19,on19)
.meas ac bw19 when vdb(op19,on19)='gain19-3' fall=last
.meas ac gain20 find vdb(op20,on20) at=100meg
.meas ac peak20 max vdb(op20,on20)
.meas ac bw20 when vdb(op20,on20)='gain20-3' fall=last
.meas ac gain21 find vdb(op21,on21) at=100meg
.meas ac peak21 max vdb(op21,on21)
.meas ac bw21 when vdb(op21,on21)='gain21-3' fall=last
.meas ac gain22 find vdb(op22,on22) at=100meg
.meas ac peak22 max vdb(op22,on22)
.meas ac bw22 when vdb(op22,on22)='gain22-3' fall=last
.meas ac gain23 find vdb(op23,on23) at=100meg
.meas ac peak23 max vdb(op23,on23)
.meas ac bw23 when vdb(op23,on23)='gain23-3' fall=last
.meas ac gain24 find vdb(op24,on24) at=100meg
.meas ac peak24 max vdb(op24,on24)
.meas ac bw24 when vdb(op24,on24)='gain24-3' fall=last
.meas ac gain25 find vdb(op25,on25) at=100meg
.meas ac peak25 max vdb(op25,on25)
.meas ac bw25 when vdb(op25,on25)='gain25-3' fall=last
.meas ac gain26 find vdb(op26,on26) at=100meg
.meas ac peak26 max vdb(op26,on26)
.meas ac bw26 when vdb(op26,on26)='gain26-3' fall=last
.meas ac gain27 find vdb(op27,on27) at=100meg
.meas ac peak27 max vdb(op27,on27)
.meas ac bw27 when vdb(op27,on27)='gain27-3' fall=last
.meas ac gain28 find vdb(op28,on28) at=100meg
.meas ac peak28 max vdb(op28,on28)
.meas ac bw28 when vdb(op28,on28)='gain28-3' fall=last
.meas ac gain29 find vdb(op29,on29) at=100meg
.meas ac peak29 max vdb(op29,on29)
.meas ac bw29 when vdb(op29,on29)='gain29-3' fall=last
.meas ac gain30 find vdb(op30,on30) at=100meg
.meas ac peak30 max vdb(op30,on30)
.meas ac bw30 when vdb(op30,on30)='gain30-3' fall=last
.meas ac gain31 find vdb(op31,on31) at=100meg
.meas ac peak31 max vdb(op31,on31)
.meas ac bw31 when vdb(op31,on31)='gain31-3' fall=last

.meas ac gain_min_db param='gain00'
.meas ac gain_max_db param='gain31'
.meas ac step_min_db param='min(gain01-gain00,min(gain02-gain01,min(gain03-gain02,min(gain04-gain03,min(gain05-gain04,min(gain06-gain05,min(gain07-gain06,min(gain08-gain07,min(gain09-gain08,min(gain10-gain09,min(gain11-gain10,min(gain12-gain11,min(gain13-gain12,min(gain14-gain13,min(gain15-gain14,min(gain16-gain15,min(gain17-gain16,min(gain18-gain17,min(gain19-gain18,min(gain20-gain19,min(gain21-gain20,min(gain22-gain21,min(gain23-gain22,min(gain24-gain23,min(gain25-gain24,min(gain26-gain25,min(gain27-gain26,min(gain28-gain27,min(gain29-gain28,min(gain30-gain29,gain31-gain30))))))))))))))))))))))))))))))'
.meas ac step_max_db param='max(gain01-gain00,max(gain02-gain01,max(gain03-gain02,max(gain04-gain03,max(gain05-gain04,max(gain06-gain05,max(gain07-gain06,max(gain08-gain07,max(gain09-gain08,max(gain10-gain09,max(gain11-gain10,max(gain12-gain11,max(gain13-gain12,max(gain14-gain13,max(gain15-gain14,max(gain16-gain15,max(gain17-gain16,max(gain18-gain17,max(gain19-gain18,max(gain20-gain19,max(gain21-gain20,max(gain22-gain21,max(gain23-gain22,max(gain24-gain23,max(gain25-gain24,max(gain26-gain25,max(gain27-gain26,max(gain28-gain27,max(gain29-gain28,max(gain30-gain29,gain31-gain30))))))))))))))))))))))))))))))'
.meas ac bw_top_ghz param='bw31/1g'
.meas ac bw_min_ghz param='min(bw00,min(bw01,min(bw02,min(bw03,min(bw04,min(bw05,min(bw06,min(bw07,min(bw08,min(bw09,min(bw10,min(bw11,min(bw12,min(bw13,min(bw14,min(bw15,min(bw16,min(bw17,min(bw18,min(bw19,min(bw20,min(bw21,min(bw22,min(bw23,min(bw24,min(bw25,min(bw26,min(bw27,min(bw28,min(bw29,min(bw30,bw31)))))))))))))))))))))))))))))))/1g'
.meas ac peaking_max_db param='max(peak00-gain00,max(peak01-gain01,max(peak02-gain02,max(peak03-gain03,max(peak04-gain04,max(peak05-gain05,max(peak06-gain06,max(peak07-gain07,max(peak08-gain08,max(peak09-gain09,max(peak10-gain10,max(peak11-gain11,max(peak12-gain12,max(peak13-gain13,max(peak14-gain14,max(peak15-gain15,max(peak16-gain16,max(peak17-gain17,max(peak18-gain18,max(peak19-gain19,max(peak20-gain20,max(peak21-gain21,max(peak22-gain22,max(peak23-gain23,max(peak24-gain24,max(peak25-gain25,max(peak26-gain26,max(peak27-gain27,max(peak28-gain28,max(peak29-gain29,max(peak30-gain30,peak31-gain31)))))))))))))))))))))))))))))))'

.end
