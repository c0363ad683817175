.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ wot           = -1e-08                       dlq           = '-1.3721e-08 -((1-pre_layout)*2e-08 )'     dwq           = -2e-08
+ cfrw          =  '3e-16 / ng'
.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ dwq           = '-1e-08 +rfmode*(4.8062e-07 )'
+ swnqs         =  'rfmode * 5.0'              cfrw          =  '((1-rfmode)*2e-16 + rfmode * (1e-18))/ng'
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ wot           =  1.5e-08                     dlq           = '-9.5922e-08 -((1-pre_layout)*3e-08 )'      dwq           =  1e-08
+ cfrw          =  '1.5e-16 / ng'
