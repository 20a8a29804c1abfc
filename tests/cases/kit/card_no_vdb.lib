* card_no_vdb.lib    hv nmos card without VDB_MAX, its rf card complete
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
+ SWSOA = 'SWSOA'
+ VGS_MAX = 3.0 VGD_MAX = 3.0 VGB_MAX = 3.0
+ VDS_MAX = 3.0 VSB_MAX = 1.6

.model sg13g2_hv_nmos_psp_rf pspnqs103va       type          =  +1
+ SWSOA = 'SWSOA'
+ VGS_MAX = 3.0 VGD_MAX = 3.0 VGB_MAX = 3.0
+ VDS_MAX = 3.0 VDB_MAX = 1.6 VSB_MAX = 1.6
