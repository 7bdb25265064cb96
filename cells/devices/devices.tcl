set pdk $::env(PDK_ROOT)/ihp-sg13g2
set devices build/devices

gds readonly true
gds rescale false

gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach name {zv_npn13g2_nx2 zv_rppd_w1_l2p05 zv_rppd_w1_l3p6 zv_rppd_w0p5_l22 zv_rppd_w1_l44 zv_rppd_w0p5_l26 zv_rppd_w0p5_l32 zv_rppd_w1_l3p7 zv_rppd_w0p5_l9 zv_rppd_w1_l5p87 zv_npn13g2_nx4 zv_rppd_w2_l2p05 zv_rppd_w2_l3p6 zv_rppd_w1_l4} {
    gds read $devices/$name.gds
}

cd $devices
writeall force npn13G2 npn13G2_base_CDNS_675179387640 zv_npn13g2_nx2 zv_rppd_w1_l2p05 zv_rppd_w1_l3p6 zv_rppd_w0p5_l22 zv_rppd_w1_l44 zv_rppd_w0p5_l26 zv_rppd_w0p5_l32 zv_rppd_w1_l3p7 zv_rppd_w0p5_l9 zv_rppd_w1_l5p87 zv_npn13g2_nx4 zv_rppd_w2_l2p05 zv_rppd_w2_l3p6 zv_rppd_w1_l4
quit -noprompt
