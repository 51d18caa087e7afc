* vga transient, 16 Gb/s PRBS7 at 225 mVppd

Vss vss 0 0
Vdd vdd 0 {vdd}
Xone vss vdd vss one INVx1_ASAP7_75t_R
Xzero vss vdd vdd zero INVx1_ASAP7_75t_R

* 20 ps edges, 225 mVppd about the input common mode, 250 Ohm per side
Vcm cm 0 {vdd-0.16}
Vpos sp cm pwl(0.00p -0.05625 52.50p -0.05625 72.50p 0.05625 115.00p 0.05625 135.00p -0.05625 177.50p -0.05625 197.50p 0.05625 240.00p 0.05625 260.00p -0.05625 302.50p -0.05625 322.50p 0.05625 365.00p 0.05625 385.00p -0.05625 427.50p -0.05625 447.50p 0.05625 490.00p 0.05625 510.00p -0.05625 552.50p -0.05625 572.50p 0.05625 615.00p 0.05625 635.00p -0.05625 677.50p -0.05625 697.50p 0.05625 740.00p 0.05625 760.00p -0.05625 802.50p -0.05625 822.50p 0.05625 865.00p 0.05625 885.00p -0.05625 927.50p -0.05625 947.50p 0.05625 990.00p 0.05625 1010.00p -0.05625 1365.00p -0.05625 1385.00p 0.05625 1427.50p 0.05625 1447.50p -0.05625 1740.00p -0.05625 1760.00p 0.05625 1865.00p 0.05625 1885.00p -0.05625 2115.00p -0.05625 2135.00p 0.05625 2177.50p 0.05625 2197.50p -0.05625 2240.00p -0.05625 2260.00p 0.05625 2302.50p 0.05625 2322.50p -0.05625 2490.00p -0.05625 2510.00p 0.05625 2740.00p 0.05625 2760.00p -0.05625 2865.00p -0.05625 2885.00p 0.05625 2927.50p 0.05625 2947.50p -0.05625 3115.00p -0.05625 3135.00p 0.05625 3177.50p 0.05625 3197.50p -0.05625 3240.00p -0.05625 3260.00p 0.05625 3365.00p 0.05625 3385.00p -0.05625 3490.00p -0.05625 3510.00p 0.05625 3677.50p 0.05625 3697.50p -0.05625 3740.00p -0.05625 3760.00p 0.05625 3802.50p 0.05625 3822.50p -0.05625 3865.00p -0.05625 3885.00p 0.05625 3927.50p 0.05625 3947.50p -0.05625 4052.50p -0.05625 4072.50p 0.05625 4365.00p 0.05625 4385.00p -0.05625 4427.50p -0.05625 4447.50p 0.05625 4490.00p 0.05625 4510.00p -0.05625 4740.00p -0.05625 4760.00p 0.05625 4927.50p 0.05625 4947.50p -0.05625 5115.00p -0.05625 5135.00p 0.05625 5177.50p 0.05625 5197.50p -0.05625 5302.50p -0.05625 5322.50p 0.05625 5365.00p 0.05625 5385.00p -0.05625 5490.00p -0.05625 5510.00p 0.05625 5615.00p 0.05625 5635.00p -0.05625 5677.50p -0.05625 5697.50p 0.05625 5802.50p 0.05625 5822.50p -0.05625 5865.00p -0.05625 5885.00p 0.05625 5927.50p 0.05625 5947.50p -0.05625 5990.00p -0.05625 6010.00p 0.05625 6115.00p 0.05625 6135.00p -0.05625 6177.50p -0.05625 6197.50p 0.05625 6427.50p 0.05625 6447.50p -0.05625 6490.00p -0.05625 6510.00p 0.05625 6615.00p 0.05625 6635.00p -0.05625 6802.50p -0.05625 6822.50p 0.05625 6927.50p 0.05625 6947.50p -0.05625 6990.00p -0.05625 7010.00p 0.05625 7052.50p 0.05625 7072.50p -0.05625 7177.50p -0.05625 7197.50p 0.05625 7240.00p 0.05625 7260.00p -0.05625 7302.50p -0.05625 7322.50p 0.05625 7490.00p 0.05625 7510.00p -0.05625 7552.50p -0.05625 7572.50p 0.05625 7740.00p 0.05625 7760.00p -0.05625 7865.00p -0.05625 7885.00p 0.05625 7990.00p 0.05625 8010.00p -0.05625 8115.00p -0.05625 8135.00p 0.05625 8177.50p 0.05625 8197.50p -0.05625 8240.00p -0.05625 8260.00p 0.05625 8302.50p 0.05625 8322.50p -0.05625 8365.00p -0.05625 8385.00p 0.05625 8427.50p 0.05625 8447.50p -0.05625 8490.00p -0.05625 8510.00p 0.05625)
Vneg sn cm pwl(0.00p 0.05625 52.50p 0.05625 72.50p -0.05625 115.00p -0.05625 135.00p 0.05625 177.50p 0.05625 197.50p -0.05625 240.00p -0.05625 260.00p 0.05625 302.50p 0.05625 322.50p -0.05625 365.00p -0.05625 385.00p 0.05625 427.50p 0.05625 447.50p -0.05625 490.00p -0.05625 510.00p 0.05625 552.50p 0.05625 572.50p -0.05625 615.00p -0.05625 635.00p 0.05625 677.50p 0.05625 697.50p -0.05625 740.00p -0.05625 760.00p 0.05625 802.50p 0.05625 822.50p -0.05625 865.00p -0.05625 885.00p 0.05625 927.50p 0.05625 947.50p -0.05625 990.00p -0.05625 1010.00p 0.05625 1365.00p 0.05625 1385.00p -0.05625 1427.50p -0.05625 1447.50p 0.05625 1740.00p 0.05625 1760.00p -0.05625 1865.00p -0.05625 1885.00p 0.05625 2115.00p 0.05625 2135.00p -0.05625 2177.50p -0.05625 2197.50p 0.05625 2240.00p 0.05625 2260.00p -0.05625 2302.50p -0.05625 2322.50p 0.05625 2490.00p 0.05625 2510.00p -0.05625 2740.00p -0.05625 2760.00p 0.05625 2865.00p 0.05625 2885.00p -0.05625 2927.50p -0.05625 2947.50p 0.05625 3115.00p 0.05625 3135.00p -0.05625 3177.50p -0.05625 3197.50p 0.05625 3240.00p 0.05625 3260.00p -0.05625 3365.00p -0.05625 3385.00p 0.05625 3490.00p 0.05625 3510.00p -0.05625 3677.50p -0.05625 3697.50p 0.05625 3740.00p 0.05625 3760.00p -0.05625 3802.50p -0.05625 3822.50p 0.05625 3865.00p 0.05625 3885.00p -0.05625 3927.50p -0.05625 3947.50p 0.05625 4052.50p 0.05625 4072.50p -0.05625 4365.00p -0.05625 4385.00p 0.05625 4427.50p 0.05625 4447.50p -0.05625 4490.00p -0.05625 4510.00p 0.05625 4740.00p 0.05625 4760.00p -0.05625 4927.50p -0.05625 4947.50p 0.05625 5115.00p 0.05625 5135.00p -0.05625 5177.50p -0.05625 5197.50p 0.05625 5302.50p 0.05625 5322.50p -0.05625 5365.00p -0.05625 5385.00p 0.05625 5490.00p 0.05625 5510.00p -0.05625 5615.00p -0.05625 5635.00p 0.05625 5677.50p 0.05625 5697.50p -0.05625 5802.50p -0.05625 5822.50p 0.05625 5865.00p 0.05625 5885.00p -0.05625 5927.50p -0.05625 5947.50p 0.05625 5990.00p 0.05625 6010.00p -0.05625 6115.00p -0.05625 6135.00p 0.05625 6177.50p 0.05625 6197.50p -0.05625 6427.50p -0.05625 6447.50p 0.05625 6490.00p 0.05625 6510.00p -0.05625 6615.00p -0.05625 6635.00p 0.05625 6802.50p 0.05625 6822.50p -0.05625 6927.50p -0.05625 6947.50p 0.05625 6990.00p 0.05625 7010.00p -0.05625 7052.50p -0.05625 7072.50p 0.05625 7177.50p 0.05625 7197.50p -0.05625 7240.00p -0.05625 7260.00p 0.05625 7302.50p 0.05625 7322.50p -0.05625 7490.00p -0.05625 7510.00p 0.05625 7552.50p 0.05625 7572.50p -0.05625 7740.00p -0.05625 7760.00p 0.05625 7865.00p 0.05625 7885.00p -0.05625 7990.00p -0.05625 8010.00p 0.05625 8115.00p 0.05625 8135.00p -0.05625 8177.50p -0.05625 8197.50p 0.05625 8240.00p 0.05625 8260.00p -0.05625 8302.50p -0.05625 8322.50p 0.05625 8365.00p 0.05625 8385.00p -0.05625 8427.50p -0.05625 8447.50p 0.05625 8490.00p 0.05625 8510.00p -0.05625)
* a tenth of the swing, for the linear reference
Vposs ss cm pwl(0.00p -0.005625 52.50p -0.005625 72.50p 0.005625 115.00p 0.005625 135.00p -0.005625 177.50p -0.005625 197.50p 0.005625 240.00p 0.005625 260.00p -0.005625 302.50p -0.005625 322.50p 0.005625 365.00p 0.005625 385.00p -0.005625 427.50p -0.005625 447.50p 0.005625 490.00p 0.005625 510.00p -0.005625 552.50p -0.005625 572.50p 0.005625 615.00p 0.005625 635.00p -0.005625 677.50p -0.005625 697.50p 0.005625 740.00p 0.005625 760.00p -0.005625 802.50p -0.005625 822.50p 0.005625 865.00p 0.005625 885.00p -0.005625 927.50p -0.005625 947.50p 0.005625 990.00p 0.005625 1010.00p -0.005625 1365.00p -0.005625 1385.00p 0.005625 1427.50p 0.005625 1447.50p -0.005625 1740.00p -0.005625 1760.00p 0.005625 1865.00p 0.005625 1885.00p -0.005625 2115.00p -0.005625 2135.00p 0.005625 2177.50p 0.005625 2197.50p -0.005625 2240.00p -0.005625 2260.00p 0.005625 2302.50p 0.005625 2322.50p -0.005625 2490.00p -0.005625 2510.00p 0.005625 2740.00p 0.005625 2760.00p -0.005625 2865.00p -0.005625 2885.00p 0.005625 2927.50p 0.005625 2947.50p -0.005625 3115.00p -0.005625 3135.00p 0.005625 3177.50p 0.005625 3197.50p -0.005625 3240.00p -0.005625 3260.00p 0.005625 3365.00p 0.005625 3385.00p -0.005625 3490.00p -0.005625 3510.00p 0.005625 3677.50p 0.005625 3697.50p -0.005625 3740.00p -0.005625 3760.00p 0.005625 3802.50p 0.005625 3822.50p -0.005625 3865.00p -0.005625 3885.00p 0.005625 3927.50p 0.005625 3947.50p -0.005625 4052.50p -0.005625 4072.50p 0.005625 4365.00p 0.005625 4385.00p -0.005625 4427.50p -0.005625 4447.50p 0.005625 4490.00p 0.005625 4510.00p -0.005625 4740.00p -0.005625 4760.00p 0.005625 4927.50p 0.005625 4947.50p -0.005625 5115.00p -0.005625 5135.00p 0.005625 5177.50p 0.005625 5197.50p -0.005625 5302.50p -0.005625 5322.50p 0.005625 5365.00p 0.005625 5385.00p -0.005625 5490.00p -0.005625 5510.00p 0.005625 5615.00p 0.005625 5635.00p -0.005625 5677.50p -0.005625 5697.50p 0.005625 5802.50p 0.005625 5822.50p -0.005625 5865.00p -0.005625 5885.00p 0.005625 5927.50p 0.005625 5947.50p -0.005625 5990.00p -0.005625 6010.00p 0.005625 6115.00p 0.005625 6135.00p -0.005625 6177.50p -0.005625 6197.50p 0.005625 6427.50p 0.005625 6447.50p -0.005625 6490.00p -0.005625 6510.00p 0.005625 6615.00p 0.005625 6635.00p -0.005625 6802.50p -0.005625 6822.50p 0.005625 6927.50p 0.005625 6947.50p -0.005625 6990.00p -0.005625 7010.00p 0.005625 7052.50p 0.005625 7072.50p -0.005625 7177.50p -0.005625 7197.50p 0.005625 7240.00p 0.005625 7260.00p -0.005625 7302.50p -0.005625 7322.50p 0.005625 7490.00p 0.005625 7510.00p -0.005625 7552.50p -0.005625 7572.50p 0.005625 7740.00p 0.005625 7760.00p -0.005625 7865.00p -0.005625 7885.00p 0.005625 7990.00p 0.005625 8010.00p -0.005625 8115.00p -0.005625 8135.00p 0.005625 8177.50p 0.005625 8197.50p -0.005625 8240.00p -0.005625 8260.00p 0.005625 8302.50p 0.005625 8322.50p -0.005625 8365.00p -0.005625 8385.00p 0.005625 8427.50p 0.005625 8447.50p -0.005625 8490.00p -0.005625 8510.00p 0.005625)
Vnegs ssn cm pwl(0.00p 0.005625 52.50p 0.005625 72.50p -0.005625 115.00p -0.005625 135.00p 0.005625 177.50p 0.005625 197.50p -0.005625 240.00p -0.005625 260.00p 0.005625 302.50p 0.005625 322.50p -0.005625 365.00p -0.005625 385.00p 0.005625 427.50p 0.005625 447.50p -0.005625 490.00p -0.005625 510.00p 0.005625 552.50p 0.005625 572.50p -0.005625 615.00p -0.005625 635.00p 0.005625 677.50p 0.005625 697.50p -0.005625 740.00p -0.005625 760.00p 0.005625 802.50p 0.005625 822.50p -0.005625 865.00p -0.005625 885.00p 0.005625 927.50p 0.005625 947.50p -0.005625 990.00p -0.005625 1010.00p 0.005625 1365.00p 0.005625 1385.00p -0.005625 1427.50p -0.005625 1447.50p 0.005625 1740.00p 0.005625 1760.00p -0.005625 1865.00p -0.005625 1885.00p 0.005625 2115.00p 0.005625 2135.00p -0.005625 2177.50p -0.005625 2197.50p 0.005625 2240.00p 0.005625 2260.00p -0.005625 2302.50p -0.005625 2322.50p 0.005625 2490.00p 0.005625 2510.00p -0.005625 2740.00p -0.005625 2760.00p 0.005625 2865.00p 0.005625 2885.00p -0.005625 2927.50p -0.005625 2947.50p 0.005625 3115.00p 0.005625 3135.00p -0.005625 3177.50p -0.005625 3197.50p 0.005625 3240.00p 0.005625 3260.00p -0.005625 3365.00p -0.005625 3385.00p 0.005625 3490.00p 0.005625 3510.00p -0.005625 3677.50p -0.005625 3697.50p 0.005625 3740.00p 0.005625 3760.00p -0.005625 3802.50p -0.005625 3822.50p 0.005625 3865.00p 0.005625 3885.00p -0.005625 3927.50p -0.005625 3947.50p 0.005625 4052.50p 0.005625 4072.50p -0.005625 4365.00p -0.005625 4385.00p 0.005625 4427.50p 0.005625 4447.50p -0.005625 4490.00p -0.005625 4510.00p 0.005625 4740.00p 0.005625 4760.00p -0.005625 4927.50p -0.005625 4947.50p 0.005625 5115.00p 0.005625 5135.00p -0.005625 5177.50p -0.005625 5197.50p 0.005625 5302.50p 0.005625 5322.50p -0.005625 5365.00p -0.005625 5385.00p 0.005625 5490.00p 0.005625 5510.00p -0.005625 5615.00p -0.005625 5635.00p 0.005625 5677.50p 0.005625 5697.50p -0.005625 5802.50p -0.005625 5822.50p 0.005625 5865.00p 0.005625 5885.00p -0.005625 5927.50p -0.005625 5947.50p 0.005625 5990.00p 0.005625 6010.00p -0.005625 6115.00p -0.005625 6135.00p 0.005625 6177.50p 0.005625 6197.50p -0.005625 6427.50p -0.005625 6447.50p 0.005625 6490.00p 0.005625 6510.00p -0.005625 6615.00p -0.005625 6635.00p 0.005625 6802.50p 0.005625 6822.50p -0.005625 6927.50p -0.005625 6947.50p 0.005625 6990.00p 0.005625 7010.00p -0.005625 7052.50p -0.005625 7072.50p 0.005625 7177.50p 0.005625 7197.50p -0.005625 7240.00p -0.005625 7260.00p 0.005625 7302.50p 0.005625 7322.50p -0.005625 7490.00p -0.005625 7510.00p 0.005625 7552.50p 0.005625 7572.50p -0.005625 7740.00p -0.005625 7760.00p 0.005625 7865.00p 0.005625 7885.00p -0.005625 7990.00p -0.005625 8010.00p 0.005625 8115.00p 0.005625 8135.00p -0.005625 8177.50p -0.005625 8197.50p 0.005625 8240.00p 0.005625 8260.00p -0.005625 8302.50p -0.005625 8322.50p 0.005625 8365.00p 0.005625 8385.00p -0.005625 8427.50p -0.005625 8447.50p 0.005625 8490.00p 0.005625 8510.00p -0.005625)

* code 12
Vsupply_nominal vdd_nominal 0 {vdd}
Rp_nominal sp ip_nominal {250*rscale}
Rn_nominal sn in_nominal {250*rscale}
Ib_nominal vdd ib_nominal {0.35/(17.5k*rscale)}
X_nominal ip_nominal in_nominal op_nominal on_nominal zero one one zero zero one ib_nominal vdd_nominal vss vga
Xflat_nominal op_nominal on_nominal fp_nominal fn_nominal one ibf_nominal vdd vss ctle_flat
Xboost_nominal op_nominal on_nominal bp_nominal bn_nominal one ibb_nominal vdd vss ctle_boost
Ibf_nominal vdd ibf_nominal {0.35/(17.5k*rscale)}
Ibb_nominal vdd ibb_nominal {0.35/(17.5k*rscale)}
Cfp_nominal fp_nominal vss 6f
Cfn_nominal fn_nominal vss 6f
Cbp_nominal bp_nominal vss 6f
Cbn_nominal bn_nominal vss 6f

* code 14
Vsupply_high vdd_high 0 {vdd}
Rp_high sp ip_high {250*rscale}
Rn_high sn in_high {250*rscale}
Ib_high vdd ib_high {0.35/(17.5k*rscale)}
X_high ip_high in_high op_high on_high zero one one one zero one ib_high vdd_high vss vga
Xflat_high op_high on_high fp_high fn_high one ibf_high vdd vss ctle_flat
Xboost_high op_high on_high bp_high bn_high one ibb_high vdd vss ctle_boost
Ibf_high vdd ibf_high {0.35/(17.5k*rscale)}
Ibb_high vdd ibb_high {0.35/(17.5k*rscale)}
Cfp_high fp_high vss 6f
Cfn_high fn_high vss 6f
Cbp_high bp_high vss 6f
Cbn_high bn_high vss 6f

* code 12
Vsupply_small vdd_small 0 {vdd}
Rp_small ss ip_small {250*rscale}
Rn_small ssn in_small {250*rscale}
Ib_small vdd ib_small {0.35/(17.5k*rscale)}
X_small ip_small in_small op_small on_small zero one one zero zero one ib_small vdd_small vss vga
Xflat_small op_small on_small fp_small fn_small one ibf_small vdd vss ctle_flat
Xboost_small op_small on_small bp_small bn_small one ibb_small vdd vss ctle_boost
Ibf_small vdd ibf_small {0.35/(17.5k*rscale)}
Ibb_small vdd ibb_small {0.35/(17.5k*rscale)}
Cfp_small fp_small vss 6f
Cfn_small fn_small vss 6f
Cbp_small bp_small vss 6f
Cbn_small bn_small vss 6f

* code 31, disabled
Vsupply_idle vdd_idle 0 {vdd}
Rp_idle sp ip_idle {250*rscale}
Rn_idle sn in_idle {250*rscale}
Ib_idle vdd ib_idle {0.35/(17.5k*rscale)}
X_idle ip_idle in_idle op_idle on_idle one one one one one zero ib_idle vdd_idle vss vga
Xflat_idle op_idle on_idle fp_idle fn_idle one ibf_idle vdd vss ctle_flat
Xboost_idle op_idle on_idle bp_idle bn_idle one ibb_idle vdd vss ctle_boost
Ibf_idle vdd ibf_idle {0.35/(17.5k*rscale)}
Ibb_idle vdd ibb_idle {0.35/(17.5k*rscale)}
Cfp_idle fp_idle vss 6f
Cfn_idle fn_idle vss 6f
Cbp_idle bp_idle vss 6f
Cbn_idle bn_idle vss 6f

.control
set noaskquit
tran 0.5p 8937.5p
meas tran supply avg i(vsupply_nominal)
meas tran idle avg i(vsupply_idle)
let supply_ma = -supply * 1000
let idle_ua = -idle * 1e6
print supply_ma idle_ua
linearize v(op_nominal) v(on_nominal) v(op_high) v(on_high) v(op_small) v(on_small)
let step = time[1] - time[0]
let ui_points = 62.5p / step
compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
let nbits = length(pattern)
let vout = v(op_nominal) - v(on_nominal)
let best = -1
let best_swing = 0
let phase = 0
while phase < 2 * ui_points
  let high = 1
  let low = -1
  let sum_high = 0
  let sum_low = 0
  let count_high = 0
  let bit = 1
  while bit < nbits
    let sample = vout[floor(1000.0p / step + bit * ui_points + phase)]
    if pattern[bit] > 0.5
      let high = min(high, sample)
      let sum_high = sum_high + sample
      let count_high = count_high + 1
    else
      let low = max(low, sample)
      let sum_low = sum_low + sample
    end
    let bit = bit + 1
  end
  if high - low > best
    let best = high - low
    let best_swing = sum_high / count_high - sum_low / (nbits - 1 - count_high)
  end
  let phase = phase + 2
end
let eye_nominal_mv = best * 1000
let swing_nominal_mvppd = best_swing * 1000
let gain_nominal_db = 20 * log10(best_swing / 0.225)
print eye_nominal_mv swing_nominal_mvppd gain_nominal_db
let vout = v(op_high) - v(on_high)
let best = -1
let best_swing = 0
let phase = 0
while phase < 2 * ui_points
  let high = 1
  let low = -1
  let sum_high = 0
  let sum_low = 0
  let count_high = 0
  let bit = 1
  while bit < nbits
    let sample = vout[floor(1000.0p / step + bit * ui_points + phase)]
    if pattern[bit] > 0.5
      let high = min(high, sample)
      let sum_high = sum_high + sample
      let count_high = count_high + 1
    else
      let low = max(low, sample)
      let sum_low = sum_low + sample
    end
    let bit = bit + 1
  end
  if high - low > best
    let best = high - low
    let best_swing = sum_high / count_high - sum_low / (nbits - 1 - count_high)
  end
  let phase = phase + 2
end
let eye_high_mv = best * 1000
let swing_high_mvppd = best_swing * 1000
let gain_high_db = 20 * log10(best_swing / 0.225)
print eye_high_mv swing_high_mvppd gain_high_db
let vout = v(op_small) - v(on_small)
let best = -1
let best_swing = 0
let phase = 0
while phase < 2 * ui_points
  let high = 1
  let low = -1
  let sum_high = 0
  let sum_low = 0
  let count_high = 0
  let bit = 1
  while bit < nbits
    let sample = vout[floor(1000.0p / step + bit * ui_points + phase)]
    if pattern[bit] > 0.5
      let high = min(high, sample)
      let sum_high = sum_high + sample
      let count_high = count_high + 1
    else
      let low = max(low, sample)
      let sum_low = sum_low + sample
    end
    let bit = bit + 1
  end
  if high - low > best
    let best = high - low
    let best_swing = sum_high / count_high - sum_low / (nbits - 1 - count_high)
  end
  let phase = phase + 2
end
let eye_small_mv = best * 1000
let swing_small_mvppd = best_swing * 1000
let gain_small_db = 20 * log10(best_swing / 0.225)
print eye_small_mv swing_small_mvppd gain_small_db
let compression_nominal_db = gain_small_db + 20 - gain_nominal_db
print compression_nominal_db
.endc

.end
