* vga gain and bandwidth at every gain code

Vdd vdd 0 {vdd}
Vss vss 0 0

* codes and enable through kit inverters
Xone vss vdd vss one INVx1_ASAP7_75t_R
Xzero vss vdd vdd zero INVx1_ASAP7_75t_R

* s2d-like source, 250 Ohm per side
Vcm cm 0 {vdd-0.16}

* each output carries the first flat and boost CTLE stages, whose own outputs carry 6 fF

Vp00 sp00 cm dc 0 ac 0.5
Vn00 sn00 cm dc 0 ac 0.5 180
Rp00 sp00 ip00 {250*rscale}
Rn00 sn00 in00 {250*rscale}
Ib00 vdd ib00 {0.35/(17.5k*rscale)}
X00 ip00 in00 op00 on00 zero zero zero zero zero one ib00 vdd vss vga
Xflat00 op00 on00 fp00 fn00 one ibf00 vdd vss ctle_flat
Xboost00 op00 on00 bp00 bn00 one ibb00 vdd vss ctle_boost
Ibf00 vdd ibf00 {0.35/(17.5k*rscale)}
Ibb00 vdd ibb00 {0.35/(17.5k*rscale)}
Cfp00 fp00 vss 6f
Cfn00 fn00 vss 6f
Cbp00 bp00 vss 6f
Cbn00 bn00 vss 6f

Vp01 sp01 cm dc 0 ac 0.5
Vn01 sn01 cm dc 0 ac 0.5 180
Rp01 sp01 ip01 {250*rscale}
Rn01 sn01 in01 {250*rscale}
Ib01 vdd ib01 {0.35/(17.5k*rscale)}
X01 ip01 in01 op01 on01 zero zero zero zero one one ib01 vdd vss vga
Xflat01 op01 on01 fp01 fn01 one ibf01 vdd vss ctle_flat
Xboost01 op01 on01 bp01 bn01 one ibb01 vdd vss ctle_boost
Ibf01 vdd ibf01 {0.35/(17.5k*rscale)}
Ibb01 vdd ibb01 {0.35/(17.5k*rscale)}
Cfp01 fp01 vss 6f
Cfn01 fn01 vss 6f
Cbp01 bp01 vss 6f
Cbn01 bn01 vss 6f

Vp02 sp02 cm dc 0 ac 0.5
Vn02 sn02 cm dc 0 ac 0.5 180
Rp02 sp02 ip02 {250*rscale}
Rn02 sn02 in02 {250*rscale}
Ib02 vdd ib02 {0.35/(17.5k*rscale)}
X02 ip02 in02 op02 on02 zero zero zero one zero one ib02 vdd vss vga
Xflat02 op02 on02 fp02 fn02 one ibf02 vdd vss ctle_flat
Xboost02 op02 on02 bp02 bn02 one ibb02 vdd vss ctle_boost
Ibf02 vdd ibf02 {0.35/(17.5k*rscale)}
Ibb02 vdd ibb02 {0.35/(17.5k*rscale)}
Cfp02 fp02 vss 6f
Cfn02 fn02 vss 6f
Cbp02 bp02 vss 6f
Cbn02 bn02 vss 6f

Vp03 sp03 cm dc 0 ac 0.5
Vn03 sn03 cm dc 0 ac 0.5 180
Rp03 sp03 ip03 {250*rscale}
Rn03 sn03 in03 {250*rscale}
Ib03 vdd ib03 {0.35/(17.5k*rscale)}
X03 ip03 in03 op03 on03 zero zero zero one one one ib03 vdd vss vga
Xflat03 op03 on03 fp03 fn03 one ibf03 vdd vss ctle_flat
Xboost03 op03 on03 bp03 bn03 one ibb03 vdd vss ctle_boost
Ibf03 vdd ibf03 {0.35/(17.5k*rscale)}
Ibb03 vdd ibb03 {0.35/(17.5k*rscale)}
Cfp03 fp03 vss 6f
Cfn03 fn03 vss 6f
Cbp03 bp03 vss 6f
Cbn03 bn03 vss 6f

Vp04 sp04 cm dc 0 ac 0.5
Vn04 sn04 cm dc 0 ac 0.5 180
Rp04 sp04 ip04 {250*rscale}
Rn04 sn04 in04 {250*rscale}
Ib04 vdd ib04 {0.35/(17.5k*rscale)}
X04 ip04 in04 op04 on04 zero zero one zero zero one ib04 vdd vss vga
Xflat04 op04 on04 fp04 fn04 one ibf04 vdd vss ctle_flat
Xboost04 op04 on04 bp04 bn04 one ibb04 vdd vss ctle_boost
Ibf04 vdd ibf04 {0.35/(17.5k*rscale)}
Ibb04 vdd ibb04 {0.35/(17.5k*rscale)}
Cfp04 fp04 vss 6f
Cfn04 fn04 vss 6f
Cbp04 bp04 vss 6f
Cbn04 bn04 vss 6f

Vp05 sp05 cm dc 0 ac 0.5
Vn05 sn05 cm dc 0 ac 0.5 180
Rp05 sp05 ip05 {250*rscale}
Rn05 sn05 in05 {250*rscale}
Ib05 vdd ib05 {0.35/(17.5k*rscale)}
X05 ip05 in05 op05 on05 zero zero one zero one one ib05 vdd vss vga
Xflat05 op05 on05 fp05 fn05 one ibf05 vdd vss ctle_flat
Xboost05 op05 on05 bp05 bn05 one ibb05 vdd vss ctle_boost
Ibf05 vdd ibf05 {0.35/(17.5k*rscale)}
Ibb05 vdd ibb05 {0.35/(17.5k*rscale)}
Cfp05 fp05 vss 6f
Cfn05 fn05 vss 6f
Cbp05 bp05 vss 6f
Cbn05 bn05 vss 6f

Vp06 sp06 cm dc 0 ac 0.5
Vn06 sn06 cm dc 0 ac 0.5 180
Rp06 sp06 ip06 {250*rscale}
Rn06 sn06 in06 {250*rscale}
Ib06 vdd ib06 {0.35/(17.5k*rscale)}
X06 ip06 in06 op06 on06 zero zero one one zero one ib06 vdd vss vga
Xflat06 op06 on06 fp06 fn06 one ibf06 vdd vss ctle_flat
Xboost06 op06 on06 bp06 bn06 one ibb06 vdd vss ctle_boost
Ibf06 vdd ibf06 {0.35/(17.5k*rscale)}
Ibb06 vdd ibb06 {0.35/(17.5k*rscale)}
Cfp06 fp06 vss 6f
Cfn06 fn06 vss 6f
Cbp06 bp06 vss 6f
Cbn06 bn06 vss 6f

Vp07 sp07 cm dc 0 ac 0.5
Vn07 sn07 cm dc 0 ac 0.5 180
Rp07 sp07 ip07 {250*rscale}
Rn07 sn07 in07 {250*rscale}
Ib07 vdd ib07 {0.35/(17.5k*rscale)}
X07 ip07 in07 op07 on07 zero zero one one one one ib07 vdd vss vga
Xflat07 op07 on07 fp07 fn07 one ibf07 vdd vss ctle_flat
Xboost07 op07 on07 bp07 bn07 one ibb07 vdd vss ctle_boost
Ibf07 vdd ibf07 {0.35/(17.5k*rscale)}
Ibb07 vdd ibb07 {0.35/(17.5k*rscale)}
Cfp07 fp07 vss 6f
Cfn07 fn07 vss 6f
Cbp07 bp07 vss 6f
Cbn07 bn07 vss 6f

Vp08 sp08 cm dc 0 ac 0.5
Vn08 sn08 cm dc 0 ac 0.5 180
Rp08 sp08 ip08 {250*rscale}
Rn08 sn08 in08 {250*rscale}
Ib08 vdd ib08 {0.35/(17.5k*rscale)}
X08 ip08 in08 op08 on08 zero one zero zero zero one ib08 vdd vss vga
Xflat08 op08 on08 fp08 fn08 one ibf08 vdd vss ctle_flat
Xboost08 op08 on08 bp08 bn08 one ibb08 vdd vss ctle_boost
Ibf08 vdd ibf08 {0.35/(17.5k*rscale)}
Ibb08 vdd ibb08 {0.35/(17.5k*rscale)}
Cfp08 fp08 vss 6f
Cfn08 fn08 vss 6f
Cbp08 bp08 vss 6f
Cbn08 bn08 vss 6f

Vp09 sp09 cm dc 0 ac 0.5
Vn09 sn09 cm dc 0 ac 0.5 180
Rp09 sp09 ip09 {250*rscale}
Rn09 sn09 in09 {250*rscale}
Ib09 vdd ib09 {0.35/(17.5k*rscale)}
X09 ip09 in09 op09 on09 zero one zero zero one one ib09 vdd vss vga
Xflat09 op09 on09 fp09 fn09 one ibf09 vdd vss ctle_flat
Xboost09 op09 on09 bp09 bn09 one ibb09 vdd vss ctle_boost
Ibf09 vdd ibf09 {0.35/(17.5k*rscale)}
Ibb09 vdd ibb09 {0.35/(17.5k*rscale)}
Cfp09 fp09 vss 6f
Cfn09 fn09 vss 6f
Cbp09 bp09 vss 6f
Cbn09 bn09 vss 6f

Vp10 sp10 cm dc 0 ac 0.5
Vn10 sn10 cm dc 0 ac 0.5 180
Rp10 sp10 ip10 {250*rscale}
Rn10 sn10 in10 {250*rscale}
Ib10 vdd ib10 {0.35/(17.5k*rscale)}
X10 ip10 in10 op10 on10 zero one zero one zero one ib10 vdd vss vga
Xflat10 op10 on10 fp10 fn10 one ibf10 vdd vss ctle_flat
Xboost10 op10 on10 bp10 bn10 one ibb10 vdd vss ctle_boost
Ibf10 vdd ibf10 {0.35/(17.5k*rscale)}
Ibb10 vdd ibb10 {0.35/(17.5k*rscale)}
Cfp10 fp10 vss 6f
Cfn10 fn10 vss 6f
Cbp10 bp10 vss 6f
Cbn10 bn10 vss 6f

Vp11 sp11 cm dc 0 ac 0.5
Vn11 sn11 cm dc 0 ac 0.5 180
Rp11 sp11 ip11 {250*rscale}
Rn11 sn11 in11 {250*rscale}
Ib11 vdd ib11 {0.35/(17.5k*rscale)}
X11 ip11 in11 op11 on11 zero one zero one one one ib11 vdd vss vga
Xflat11 op11 on11 fp11 fn11 one ibf11 vdd vss ctle_flat
Xboost11 op11 on11 bp11 bn11 one ibb11 vdd vss ctle_boost
Ibf11 vdd ibf11 {0.35/(17.5k*rscale)}
Ibb11 vdd ibb11 {0.35/(17.5k*rscale)}
Cfp11 fp11 vss 6f
Cfn11 fn11 vss 6f
Cbp11 bp11 vss 6f
Cbn11 bn11 vss 6f

Vp12 sp12 cm dc 0 ac 0.5
Vn12 sn12 cm dc 0 ac 0.5 180
Rp12 sp12 ip12 {250*rscale}
Rn12 sn12 in12 {250*rscale}
Ib12 vdd ib12 {0.35/(17.5k*rscale)}
X12 ip12 in12 op12 on12 zero one one zero zero one ib12 vdd vss vga
Xflat12 op12 on12 fp12 fn12 one ibf12 vdd vss ctle_flat
Xboost12 op12 on12 bp12 bn12 one ibb12 vdd vss ctle_boost
Ibf12 vdd ibf12 {0.35/(17.5k*rscale)}
Ibb12 vdd ibb12 {0.35/(17.5k*rscale)}
Cfp12 fp12 vss 6f
Cfn12 fn12 vss 6f
Cbp12 bp12 vss 6f
Cbn12 bn12 vss 6f

Vp13 sp13 cm dc 0 ac 0.5
Vn13 sn13 cm dc 0 ac 0.5 180
Rp13 sp13 ip13 {250*rscale}
Rn13 sn13 in13 {250*rscale}
Ib13 vdd ib13 {0.35/(17.5k*rscale)}
X13 ip13 in13 op13 on13 zero one one zero one one ib13 vdd vss vga
Xflat13 op13 on13 fp13 fn13 one ibf13 vdd vss ctle_flat
Xboost13 op13 on13 bp13 bn13 one ibb13 vdd vss ctle_boost
Ibf13 vdd ibf13 {0.35/(17.5k*rscale)}
Ibb13 vdd ibb13 {0.35/(17.5k*rscale)}
Cfp13 fp13 vss 6f
Cfn13 fn13 vss 6f
Cbp13 bp13 vss 6f
Cbn13 bn13 vss 6f

Vp14 sp14 cm dc 0 ac 0.5
Vn14 sn14 cm dc 0 ac 0.5 180
Rp14 sp14 ip14 {250*rscale}
Rn14 sn14 in14 {250*rscale}
Ib14 vdd ib14 {0.35/(17.5k*rscale)}
X14 ip14 in14 op14 on14 zero one one one zero one ib14 vdd vss vga
Xflat14 op14 on14 fp14 fn14 one ibf14 vdd vss ctle_flat
Xboost14 op14 on14 bp14 bn14 one ibb14 vdd vss ctle_boost
Ibf14 vdd ibf14 {0.35/(17.5k*rscale)}
Ibb14 vdd ibb14 {0.35/(17.5k*rscale)}
Cfp14 fp14 vss 6f
Cfn14 fn14 vss 6f
Cbp14 bp14 vss 6f
Cbn14 bn14 vss 6f

Vp15 sp15 cm dc 0 ac 0.5
Vn15 sn15 cm dc 0 ac 0.5 180
Rp15 sp15 ip15 {250*rscale}
Rn15 sn15 in15 {250*rscale}
Ib15 vdd ib15 {0.35/(17.5k*rscale)}
X15 ip15 in15 op15 on15 zero one one one one one ib15 vdd vss vga
Xflat15 op15 on15 fp15 fn15 one ibf15 vdd vss ctle_flat
Xboost15 op15 on15 bp15 bn15 one ibb15 vdd vss ctle_boost
Ibf15 vdd ibf15 {0.35/(17.5k*rscale)}
Ibb15 vdd ibb15 {0.35/(17.5k*rscale)}
Cfp15 fp15 vss 6f
Cfn15 fn15 vss 6f
Cbp15 bp15 vss 6f
Cbn15 bn15 vss 6f

Vp16 sp16 cm dc 0 ac 0.5
Vn16 sn16 cm dc 0 ac 0.5 180
Rp16 sp16 ip16 {250*rscale}
Rn16 sn16 in16 {250*rscale}
Ib16 vdd ib16 {0.35/(17.5k*rscale)}
X16 ip16 in16 op16 on16 one zero zero zero zero one ib16 vdd vss vga
Xflat16 op16 on16 fp16 fn16 one ibf16 vdd vss ctle_flat
Xboost16 op16 on16 bp16 bn16 one ibb16 vdd vss ctle_boost
Ibf16 vdd ibf16 {0.35/(17.5k*rscale)}
Ibb16 vdd ibb16 {0.35/(17.5k*rscale)}
Cfp16 fp16 vss 6f
Cfn16 fn16 vss 6f
Cbp16 bp16 vss 6f
Cbn16 bn16 vss 6f

Vp17 sp17 cm dc 0 ac 0.5
Vn17 sn17 cm dc 0 ac 0.5 180
Rp17 sp17 ip17 {250*rscale}
Rn17 sn17 in17 {250*rscale}
Ib17 vdd ib17 {0.35/(17.5k*rscale)}
X17 ip17 in17 op17 on17 one zero zero zero one one ib17 vdd vss vga
Xflat17 op17 on17 fp17 fn17 one ibf17 vdd vss ctle_flat
Xboost17 op17 on17 bp17 bn17 one ibb17 vdd vss ctle_boost
Ibf17 vdd ibf17 {0.35/(17.5k*rscale)}
Ibb17 vdd ibb17 {0.35/(17.5k*rscale)}
Cfp17 fp17 vss 6f
Cfn17 fn17 vss 6f
Cbp17 bp17 vss 6f
Cbn17 bn17 vss 6f

Vp18 sp18 cm dc 0 ac 0.5
Vn18 sn18 cm dc 0 ac 0.5 180
Rp18 sp18 ip18 {250*rscale}
Rn18 sn18 in18 {250*rscale}
Ib18 vdd ib18 {0.35/(17.5k*rscale)}
X18 ip18 in18 op18 on18 one zero zero one zero one ib18 vdd vss vga
Xflat18 op18 on18 fp18 fn18 one ibf18 vdd vss ctle_flat
Xboost18 op18 on18 bp18 bn18 one ibb18 vdd vss ctle_boost
Ibf18 vdd ibf18 {0.35/(17.5k*rscale)}
Ibb18 vdd ibb18 {0.35/(17.5k*rscale)}
Cfp18 fp18 vss 6f
Cfn18 fn18 vss 6f
Cbp18 bp18 vss 6f
Cbn18 bn18 vss 6f

Vp19 sp19 cm dc 0 ac 0.5
Vn19 sn19 cm dc 0 ac 0.5 180
Rp19 sp19 ip19 {250*rscale}
Rn19 sn19 in19 {250*rscale}
Ib19 vdd ib19 {0.35/(17.5k*rscale)}
X19 ip19 in19 op19 on19 one zero zero one one one ib19 vdd vss vga
Xflat19 op19 on19 fp19 fn19 one ibf19 vdd vss ctle_flat
Xboost19 op19 on19 bp19 bn19 one ibb19 vdd vss ctle_boost
Ibf19 vdd ibf19 {0.35/(17.5k*rscale)}
Ibb19 vdd ibb19 {0.35/(17.5k*rscale)}
Cfp19 fp19 vss 6f
Cfn19 fn19 vss 6f
Cbp19 bp19 vss 6f
Cbn19 bn19 vss 6f

Vp20 sp20 cm dc 0 ac 0.5
Vn20 sn20 cm dc 0 ac 0.5 180
Rp20 sp20 ip20 {250*rscale}
Rn20 sn20 in20 {250*rscale}
Ib20 vdd ib20 {0.35/(17.5k*rscale)}
X20 ip20 in20 op20 on20 one zero one zero zero one ib20 vdd vss vga
Xflat20 op20 on20 fp20 fn20 one ibf20 vdd vss ctle_flat
Xboost20 op20 on20 bp20 bn20 one ibb20 vdd vss ctle_boost
Ibf20 vdd ibf20 {0.35/(17.5k*rscale)}
Ibb20 vdd ibb20 {0.35/(17.5k*rscale)}
Cfp20 fp20 vss 6f
Cfn20 fn20 vss 6f
Cbp20 bp20 vss 6f
Cbn20 bn20 vss 6f

Vp21 sp21 cm dc 0 ac 0.5
Vn21 sn21 cm dc 0 ac 0.5 180
Rp21 sp21 ip21 {250*rscale}
Rn21 sn21 in21 {250*rscale}
Ib21 vdd ib21 {0.35/(17.5k*rscale)}
X21 ip21 in21 op21 on21 one zero one zero one one ib21 vdd vss vga
Xflat21 op21 on21 fp21 fn21 one ibf21 vdd vss ctle_flat
Xboost21 op21 on21 bp21 bn21 one ibb21 vdd vss ctle_boost
Ibf21 vdd ibf21 {0.35/(17.5k*rscale)}
Ibb21 vdd ibb21 {0.35/(17.5k*rscale)}
Cfp21 fp21 vss 6f
Cfn21 fn21 vss 6f
Cbp21 bp21 vss 6f
Cbn21 bn21 vss 6f

Vp22 sp22 cm dc 0 ac 0.5
Vn22 sn22 cm dc 0 ac 0.5 180
Rp22 sp22 ip22 {250*rscale}
Rn22 sn22 in22 {250*rscale}
Ib22 vdd ib22 {0.35/(17.5k*rscale)}
X22 ip22 in22 op22 on22 one zero one one zero one ib22 vdd vss vga
Xflat22 op22 on22 fp22 fn22 one ibf22 vdd vss ctle_flat
Xboost22 op22 on22 bp22 bn22 one ibb22 vdd vss ctle_boost
Ibf22 vdd ibf22 {0.35/(17.5k*rscale)}
Ibb22 vdd ibb22 {0.35/(17.5k*rscale)}
Cfp22 fp22 vss 6f
Cfn22 fn22 vss 6f
Cbp22 bp22 vss 6f
Cbn22 bn22 vss 6f

Vp23 sp23 cm dc 0 ac 0.5
Vn23 sn23 cm dc 0 ac 0.5 180
Rp23 sp23 ip23 {250*rscale}
Rn23 sn23 in23 {250*rscale}
Ib23 vdd ib23 {0.35/(17.5k*rscale)}
X23 ip23 in23 op23 on23 one zero one one one one ib23 vdd vss vga
Xflat23 op23 on23 fp23 fn23 one ibf23 vdd vss ctle_flat
Xboost23 op23 on23 bp23 bn23 one ibb23 vdd vss ctle_boost
Ibf23 vdd ibf23 {0.35/(17.5k*rscale)}
Ibb23 vdd ibb23 {0.35/(17.5k*rscale)}
Cfp23 fp23 vss 6f
Cfn23 fn23 vss 6f
Cbp23 bp23 vss 6f
Cbn23 bn23 vss 6f

Vp24 sp24 cm dc 0 ac 0.5
Vn24 sn24 cm dc 0 ac 0.5 180
Rp24 sp24 ip24 {250*rscale}
Rn24 sn24 in24 {250*rscale}
Ib24 vdd ib24 {0.35/(17.5k*rscale)}
X24 ip24 in24 op24 on24 one one zero zero zero one ib24 vdd vss vga
Xflat24 op24 on24 fp24 fn24 one ibf24 vdd vss ctle_flat
Xboost24 op24 on24 bp24 bn24 one ibb24 vdd vss ctle_boost
Ibf24 vdd ibf24 {0.35/(17.5k*rscale)}
Ibb24 vdd ibb24 {0.35/(17.5k*rscale)}
Cfp24 fp24 vss 6f
Cfn24 fn24 vss 6f
Cbp24 bp24 vss 6f
Cbn24 bn24 vss 6f

Vp25 sp25 cm dc 0 ac 0.5
Vn25 sn25 cm dc 0 ac 0.5 180
Rp25 sp25 ip25 {250*rscale}
Rn25 sn25 in25 {250*rscale}
Ib25 vdd ib25 {0.35/(17.5k*rscale)}
X25 ip25 in25 op25 on25 one one zero zero one one ib25 vdd vss vga
Xflat25 op25 on25 fp25 fn25 one ibf25 vdd vss ctle_flat
Xboost25 op25 on25 bp25 bn25 one ibb25 vdd vss ctle_boost
Ibf25 vdd ibf25 {0.35/(17.5k*rscale)}
Ibb25 vdd ibb25 {0.35/(17.5k*rscale)}
Cfp25 fp25 vss 6f
Cfn25 fn25 vss 6f
Cbp25 bp25 vss 6f
Cbn25 bn25 vss 6f

Vp26 sp26 cm dc 0 ac 0.5
Vn26 sn26 cm dc 0 ac 0.5 180
Rp26 sp26 ip26 {250*rscale}
Rn26 sn26 in26 {250*rscale}
Ib26 vdd ib26 {0.35/(17.5k*rscale)}
X26 ip26 in26 op26 on26 one one zero one zero one ib26 vdd vss vga
Xflat26 op26 on26 fp26 fn26 one ibf26 vdd vss ctle_flat
Xboost26 op26 on26 bp26 bn26 one ibb26 vdd vss ctle_boost
Ibf26 vdd ibf26 {0.35/(17.5k*rscale)}
Ibb26 vdd ibb26 {0.35/(17.5k*rscale)}
Cfp26 fp26 vss 6f
Cfn26 fn26 vss 6f
Cbp26 bp26 vss 6f
Cbn26 bn26 vss 6f

Vp27 sp27 cm dc 0 ac 0.5
Vn27 sn27 cm dc 0 ac 0.5 180
Rp27 sp27 ip27 {250*rscale}
Rn27 sn27 in27 {250*rscale}
Ib27 vdd ib27 {0.35/(17.5k*rscale)}
X27 ip27 in27 op27 on27 one one zero one one one ib27 vdd vss vga
Xflat27 op27 on27 fp27 fn27 one ibf27 vdd vss ctle_flat
Xboost27 op27 on27 bp27 bn27 one ibb27 vdd vss ctle_boost
Ibf27 vdd ibf27 {0.35/(17.5k*rscale)}
Ibb27 vdd ibb27 {0.35/(17.5k*rscale)}
Cfp27 fp27 vss 6f
Cfn27 fn27 vss 6f
Cbp27 bp27 vss 6f
Cbn27 bn27 vss 6f

Vp28 sp28 cm dc 0 ac 0.5
Vn28 sn28 cm dc 0 ac 0.5 180
Rp28 sp28 ip28 {250*rscale}
Rn28 sn28 in28 {250*rscale}
Ib28 vdd ib28 {0.35/(17.5k*rscale)}
X28 ip28 in28 op28 on28 one one one zero zero one ib28 vdd vss vga
Xflat28 op28 on28 fp28 fn28 one ibf28 vdd vss ctle_flat
Xboost28 op28 on28 bp28 bn28 one ibb28 vdd vss ctle_boost
Ibf28 vdd ibf28 {0.35/(17.5k*rscale)}
Ibb28 vdd ibb28 {0.35/(17.5k*rscale)}
Cfp28 fp28 vss 6f
Cfn28 fn28 vss 6f
Cbp28 bp28 vss 6f
Cbn28 bn28 vss 6f

Vp29 sp29 cm dc 0 ac 0.5
Vn29 sn29 cm dc 0 ac 0.5 180
Rp29 sp29 ip29 {250*rscale}
Rn29 sn29 in29 {250*rscale}
Ib29 vdd ib29 {0.35/(17.5k*rscale)}
X29 ip29 in29 op29 on29 one one one zero one one ib29 vdd vss vga
Xflat29 op29 on29 fp29 fn29 one ibf29 vdd vss ctle_flat
Xboost29 op29 on29 bp29 bn29 one ibb29 vdd vss ctle_boost
Ibf29 vdd ibf29 {0.35/(17.5k*rscale)}
Ibb29 vdd ibb29 {0.35/(17.5k*rscale)}
Cfp29 fp29 vss 6f
Cfn29 fn29 vss 6f
Cbp29 bp29 vss 6f
Cbn29 bn29 vss 6f

Vp30 sp30 cm dc 0 ac 0.5
Vn30 sn30 cm dc 0 ac 0.5 180
Rp30 sp30 ip30 {250*rscale}
Rn30 sn30 in30 {250*rscale}
Ib30 vdd ib30 {0.35/(17.5k*rscale)}
X30 ip30 in30 op30 on30 one one one one zero one ib30 vdd vss vga
Xflat30 op30 on30 fp30 fn30 one ibf30 vdd vss ctle_flat
Xboost30 op30 on30 bp30 bn30 one ibb30 vdd vss ctle_boost
Ibf30 vdd ibf30 {0.35/(17.5k*rscale)}
Ibb30 vdd ibb30 {0.35/(17.5k*rscale)}
Cfp30 fp30 vss 6f
Cfn30 fn30 vss 6f
Cbp30 bp30 vss 6f
Cbn30 bn30 vss 6f

Vp31 sp31 cm dc 0 ac 0.5
Vn31 sn31 cm dc 0 ac 0.5 180
Rp31 sp31 ip31 {250*rscale}
Rn31 sn31 in31 {250*rscale}
Ib31 vdd ib31 {0.35/(17.5k*rscale)}
X31 ip31 in31 op31 on31 one one one one one one ib31 vdd vss vga
Xflat31 op31 on31 fp31 fn31 one ibf31 vdd vss ctle_flat
Xboost31 op31 on31 bp31 bn31 one ibb31 vdd vss ctle_boost
Ibf31 vdd ibf31 {0.35/(17.5k*rscale)}
Ibb31 vdd ibb31 {0.35/(17.5k*rscale)}
Cfp31 fp31 vss 6f
Cfn31 fn31 vss 6f
Cbp31 bp31 vss 6f
Cbn31 bn31 vss 6f

.control
ac dec 50 100meg 200g
let points = length(frequency)
let index = vector(points)
let logf = log10(real(frequency))
let response00 = real(db(v(op00) - v(on00)))
meas ac gain00 find response00 at=100meg
meas ac peak00 max response00
let below = response00 lt (gain00 - 3)
let first = points - vecmax(below * (points - index))
let bw00 = real(frequency[points - 1])
if first < points
let ya = response00[first - 1] - gain00 + 3
let yb = response00[first] - gain00 + 3
let bw00 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response01 = real(db(v(op01) - v(on01)))
meas ac gain01 find response01 at=100meg
meas ac peak01 max response01
let below = response01 lt (gain01 - 3)
let first = points - vecmax(below * (points - index))
let bw01 = real(frequency[points - 1])
if first < points
let ya = response01[first - 1] - gain01 + 3
let yb = response01[first] - gain01 + 3
let bw01 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response02 = real(db(v(op02) - v(on02)))
meas ac gain02 find response02 at=100meg
meas ac peak02 max response02
let below = response02 lt (gain02 - 3)
let first = points - vecmax(below * (points - index))
let bw02 = real(frequency[points - 1])
if first < points
let ya = response02[first - 1] - gain02 + 3
let yb = response02[first] - gain02 + 3
let bw02 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response03 = real(db(v(op03) - v(on03)))
meas ac gain03 find response03 at=100meg
meas ac peak03 max response03
let below = response03 lt (gain03 - 3)
let first = points - vecmax(below * (points - index))
let bw03 = real(frequency[points - 1])
if first < points
let ya = response03[first - 1] - gain03 + 3
let yb = response03[first] - gain03 + 3
let bw03 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response04 = real(db(v(op04) - v(on04)))
meas ac gain04 find response04 at=100meg
meas ac peak04 max response04
let below = response04 lt (gain04 - 3)
let first = points - vecmax(below * (points - index))
let bw04 = real(frequency[points - 1])
if first < points
let ya = response04[first - 1] - gain04 + 3
let yb = response04[first] - gain04 + 3
let bw04 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response05 = real(db(v(op05) - v(on05)))
meas ac gain05 find response05 at=100meg
meas ac peak05 max response05
let below = response05 lt (gain05 - 3)
let first = points - vecmax(below * (points - index))
let bw05 = real(frequency[points - 1])
if first < points
let ya = response05[first - 1] - gain05 + 3
let yb = response05[first] - gain05 + 3
let bw05 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response06 = real(db(v(op06) - v(on06)))
meas ac gain06 find response06 at=100meg
meas ac peak06 max response06
let below = response06 lt (gain06 - 3)
let first = points - vecmax(below * (points - index))
let bw06 = real(frequency[points - 1])
if first < points
let ya = response06[first - 1] - gain06 + 3
let yb = response06[first] - gain06 + 3
let bw06 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response07 = real(db(v(op07) - v(on07)))
meas ac gain07 find response07 at=100meg
meas ac peak07 max response07
let below = response07 lt (gain07 - 3)
let first = points - vecmax(below * (points - index))
let bw07 = real(frequency[points - 1])
if first < points
let ya = response07[first - 1] - gain07 + 3
let yb = response07[first] - gain07 + 3
let bw07 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response08 = real(db(v(op08) - v(on08)))
meas ac gain08 find response08 at=100meg
meas ac peak08 max response08
let below = response08 lt (gain08 - 3)
let first = points - vecmax(below * (points - index))
let bw08 = real(frequency[points - 1])
if first < points
let ya = response08[first - 1] - gain08 + 3
let yb = response08[first] - gain08 + 3
let bw08 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response09 = real(db(v(op09) - v(on09)))
meas ac gain09 find response09 at=100meg
meas ac peak09 max response09
let below = response09 lt (gain09 - 3)
let first = points - vecmax(below * (points - index))
let bw09 = real(frequency[points - 1])
if first < points
let ya = response09[first - 1] - gain09 + 3
let yb = response09[first] - gain09 + 3
let bw09 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response10 = real(db(v(op10) - v(on10)))
meas ac gain10 find response10 at=100meg
meas ac peak10 max response10
let below = response10 lt (gain10 - 3)
let first = points - vecmax(below * (points - index))
let bw10 = real(frequency[points - 1])
if first < points
let ya = response10[first - 1] - gain10 + 3
let yb = response10[first] - gain10 + 3
let bw10 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response11 = real(db(v(op11) - v(on11)))
meas ac gain11 find response11 at=100meg
meas ac peak11 max response11
let below = response11 lt (gain11 - 3)
let first = points - vecmax(below * (points - index))
let bw11 = real(frequency[points - 1])
if first < points
let ya = response11[first - 1] - gain11 + 3
let yb = response11[first] - gain11 + 3
let bw11 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response12 = real(db(v(op12) - v(on12)))
meas ac gain12 find response12 at=100meg
meas ac peak12 max response12
let below = response12 lt (gain12 - 3)
let first = points - vecmax(below * (points - index))
let bw12 = real(frequency[points - 1])
if first < points
let ya = response12[first - 1] - gain12 + 3
let yb = response12[first] - gain12 + 3
let bw12 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response13 = real(db(v(op13) - v(on13)))
meas ac gain13 find response13 at=100meg
meas ac peak13 max response13
let below = response13 lt (gain13 - 3)
let first = points - vecmax(below * (points - index))
let bw13 = real(frequency[points - 1])
if first < points
let ya = response13[first - 1] - gain13 + 3
let yb = response13[first] - gain13 + 3
let bw13 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response14 = real(db(v(op14) - v(on14)))
meas ac gain14 find response14 at=100meg
meas ac peak14 max response14
let below = response14 lt (gain14 - 3)
let first = points - vecmax(below * (points - index))
let bw14 = real(frequency[points - 1])
if first < points
let ya = response14[first - 1] - gain14 + 3
let yb = response14[first] - gain14 + 3
let bw14 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response15 = real(db(v(op15) - v(on15)))
meas ac gain15 find response15 at=100meg
meas ac peak15 max response15
let below = response15 lt (gain15 - 3)
let first = points - vecmax(below * (points - index))
let bw15 = real(frequency[points - 1])
if first < points
let ya = response15[first - 1] - gain15 + 3
let yb = response15[first] - gain15 + 3
let bw15 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response16 = real(db(v(op16) - v(on16)))
meas ac gain16 find response16 at=100meg
meas ac peak16 max response16
let below = response16 lt (gain16 - 3)
let first = points - vecmax(below * (points - index))
let bw16 = real(frequency[points - 1])
if first < points
let ya = response16[first - 1] - gain16 + 3
let yb = response16[first] - gain16 + 3
let bw16 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response17 = real(db(v(op17) - v(on17)))
meas ac gain17 find response17 at=100meg
meas ac peak17 max response17
let below = response17 lt (gain17 - 3)
let first = points - vecmax(below * (points - index))
let bw17 = real(frequency[points - 1])
if first < points
let ya = response17[first - 1] - gain17 + 3
let yb = response17[first] - gain17 + 3
let bw17 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response18 = real(db(v(op18) - v(on18)))
meas ac gain18 find response18 at=100meg
meas ac peak18 max response18
let below = response18 lt (gain18 - 3)
let first = points - vecmax(below * (points - index))
let bw18 = real(frequency[points - 1])
if first < points
let ya = response18[first - 1] - gain18 + 3
let yb = response18[first] - gain18 + 3
let bw18 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response19 = real(db(v(op19) - v(on19)))
meas ac gain19 find response19 at=100meg
meas ac peak19 max response19
let below = response19 lt (gain19 - 3)
let first = points - vecmax(below * (points - index))
let bw19 = real(frequency[points - 1])
if first < points
let ya = response19[first - 1] - gain19 + 3
let yb = response19[first] - gain19 + 3
let bw19 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response20 = real(db(v(op20) - v(on20)))
meas ac gain20 find response20 at=100meg
meas ac peak20 max response20
let below = response20 lt (gain20 - 3)
let first = points - vecmax(below * (points - index))
let bw20 = real(frequency[points - 1])
if first < points
let ya = response20[first - 1] - gain20 + 3
let yb = response20[first] - gain20 + 3
let bw20 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response21 = real(db(v(op21) - v(on21)))
meas ac gain21 find response21 at=100meg
meas ac peak21 max response21
let below = response21 lt (gain21 - 3)
let first = points - vecmax(below * (points - index))
let bw21 = real(frequency[points - 1])
if first < points
let ya = response21[first - 1] - gain21 + 3
let yb = response21[first] - gain21 + 3
let bw21 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response22 = real(db(v(op22) - v(on22)))
meas ac gain22 find response22 at=100meg
meas ac peak22 max response22
let below = response22 lt (gain22 - 3)
let first = points - vecmax(below * (points - index))
let bw22 = real(frequency[points - 1])
if first < points
let ya = response22[first - 1] - gain22 + 3
let yb = response22[first] - gain22 + 3
let bw22 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response23 = real(db(v(op23) - v(on23)))
meas ac gain23 find response23 at=100meg
meas ac peak23 max response23
let below = response23 lt (gain23 - 3)
let first = points - vecmax(below * (points - index))
let bw23 = real(frequency[points - 1])
if first < points
let ya = response23[first - 1] - gain23 + 3
let yb = response23[first] - gain23 + 3
let bw23 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response24 = real(db(v(op24) - v(on24)))
meas ac gain24 find response24 at=100meg
meas ac peak24 max response24
let below = response24 lt (gain24 - 3)
let first = points - vecmax(below * (points - index))
let bw24 = real(frequency[points - 1])
if first < points
let ya = response24[first - 1] - gain24 + 3
let yb = response24[first] - gain24 + 3
let bw24 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response25 = real(db(v(op25) - v(on25)))
meas ac gain25 find response25 at=100meg
meas ac peak25 max response25
let below = response25 lt (gain25 - 3)
let first = points - vecmax(below * (points - index))
let bw25 = real(frequency[points - 1])
if first < points
let ya = response25[first - 1] - gain25 + 3
let yb = response25[first] - gain25 + 3
let bw25 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response26 = real(db(v(op26) - v(on26)))
meas ac gain26 find response26 at=100meg
meas ac peak26 max response26
let below = response26 lt (gain26 - 3)
let first = points - vecmax(below * (points - index))
let bw26 = real(frequency[points - 1])
if first < points
let ya = response26[first - 1] - gain26 + 3
let yb = response26[first] - gain26 + 3
let bw26 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response27 = real(db(v(op27) - v(on27)))
meas ac gain27 find response27 at=100meg
meas ac peak27 max response27
let below = response27 lt (gain27 - 3)
let first = points - vecmax(below * (points - index))
let bw27 = real(frequency[points - 1])
if first < points
let ya = response27[first - 1] - gain27 + 3
let yb = response27[first] - gain27 + 3
let bw27 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response28 = real(db(v(op28) - v(on28)))
meas ac gain28 find response28 at=100meg
meas ac peak28 max response28
let below = response28 lt (gain28 - 3)
let first = points - vecmax(below * (points - index))
let bw28 = real(frequency[points - 1])
if first < points
let ya = response28[first - 1] - gain28 + 3
let yb = response28[first] - gain28 + 3
let bw28 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response29 = real(db(v(op29) - v(on29)))
meas ac gain29 find response29 at=100meg
meas ac peak29 max response29
let below = response29 lt (gain29 - 3)
let first = points - vecmax(below * (points - index))
let bw29 = real(frequency[points - 1])
if first < points
let ya = response29[first - 1] - gain29 + 3
let yb = response29[first] - gain29 + 3
let bw29 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response30 = real(db(v(op30) - v(on30)))
meas ac gain30 find response30 at=100meg
meas ac peak30 max response30
let below = response30 lt (gain30 - 3)
let first = points - vecmax(below * (points - index))
let bw30 = real(frequency[points - 1])
if first < points
let ya = response30[first - 1] - gain30 + 3
let yb = response30[first] - gain30 + 3
let bw30 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let response31 = real(db(v(op31) - v(on31)))
meas ac gain31 find response31 at=100meg
meas ac peak31 max response31
let below = response31 lt (gain31 - 3)
let first = points - vecmax(below * (points - index))
let bw31 = real(frequency[points - 1])
if first < points
let ya = response31[first - 1] - gain31 + 3
let yb = response31[first] - gain31 + 3
let bw31 = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
end
let gains = vector(32)
let widths = vector(32)
let peaks = vector(32)
let gains[0] = gain00
let widths[0] = bw00
let peaks[0] = peak00 - gain00
let gains[1] = gain01
let widths[1] = bw01
let peaks[1] = peak01 - gain01
let gains[2] = gain02
let widths[2] = bw02
let peaks[2] = peak02 - gain02
let gains[3] = gain03
let widths[3] = bw03
let peaks[3] = peak03 - gain03
let gains[4] = gain04
let widths[4] = bw04
let peaks[4] = peak04 - gain04
let gains[5] = gain05
let widths[5] = bw05
let peaks[5] = peak05 - gain05
let gains[6] = gain06
let widths[6] = bw06
let peaks[6] = peak06 - gain06
let gains[7] = gain07
let widths[7] = bw07
let peaks[7] = peak07 - gain07
let gains[8] = gain08
let widths[8] = bw08
let peaks[8] = peak08 - gain08
let gains[9] = gain09
let widths[9] = bw09
let peaks[9] = peak09 - gain09
let gains[10] = gain10
let widths[10] = bw10
let peaks[10] = peak10 - gain10
let gains[11] = gain11
let widths[11] = bw11
let peaks[11] = peak11 - gain11
let gains[12] = gain12
let widths[12] = bw12
let peaks[12] = peak12 - gain12
let gains[13] = gain13
let widths[13] = bw13
let peaks[13] = peak13 - gain13
let gains[14] = gain14
let widths[14] = bw14
let peaks[14] = peak14 - gain14
let gains[15] = gain15
let widths[15] = bw15
let peaks[15] = peak15 - gain15
let gains[16] = gain16
let widths[16] = bw16
let peaks[16] = peak16 - gain16
let gains[17] = gain17
let widths[17] = bw17
let peaks[17] = peak17 - gain17
let gains[18] = gain18
let widths[18] = bw18
let peaks[18] = peak18 - gain18
let gains[19] = gain19
let widths[19] = bw19
let peaks[19] = peak19 - gain19
let gains[20] = gain20
let widths[20] = bw20
let peaks[20] = peak20 - gain20
let gains[21] = gain21
let widths[21] = bw21
let peaks[21] = peak21 - gain21
let gains[22] = gain22
let widths[22] = bw22
let peaks[22] = peak22 - gain22
let gains[23] = gain23
let widths[23] = bw23
let peaks[23] = peak23 - gain23
let gains[24] = gain24
let widths[24] = bw24
let peaks[24] = peak24 - gain24
let gains[25] = gain25
let widths[25] = bw25
let peaks[25] = peak25 - gain25
let gains[26] = gain26
let widths[26] = bw26
let peaks[26] = peak26 - gain26
let gains[27] = gain27
let widths[27] = bw27
let peaks[27] = peak27 - gain27
let gains[28] = gain28
let widths[28] = bw28
let peaks[28] = peak28 - gain28
let gains[29] = gain29
let widths[29] = bw29
let peaks[29] = peak29 - gain29
let gains[30] = gain30
let widths[30] = bw30
let peaks[30] = peak30 - gain30
let gains[31] = gain31
let widths[31] = bw31
let peaks[31] = peak31 - gain31
let steps = gains[1,31] - gains[0,30]
let gain_min_db = gains[0]
let gain_max_db = gains[31]
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
let bw_top_ghz = widths[31] / 1e9
let bw_min_ghz = vecmin(widths) / 1e9
let peaking_max_db = vecmax(peaks)
print gain_min_db gain_max_db step_min_db step_max_db bw_top_ghz bw_min_ghz peaking_max_db
.endc

.end
