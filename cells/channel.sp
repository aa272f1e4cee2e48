* the core brings each loop's two ends and the ota references out, so testbenches can break or offset them;
* channel joins them
.subckt channel VDD VSS IREF INP INN ADCP ADCN TEST CLK TRACK SEL0 SEL1
xcore VDD VSS IREF INP INN ADCP ADCN TEST CLK TRACK SEL0 SEL1 gcp gcp gcn gcn gp gp gn gn cmp cmp cmn cmn
+ cmsa cmsa cmsb cmsb rgp rgp rgn rgn vgx vgx vg vg vg channel_core
.ends channel

.subckt channel_core VDD VSS IREF INP INN ADCP ADCN TEST CLK TRACK SEL0 SEL1
+ GCP_DRIVE GCP GCN_DRIVE GCN GP_DRIVE GP GN_DRIVE GN CMP_DRIVE CMP CMN_DRIVE CMN
+ CMSA_DRIVE CMSA CMSB_DRIVE CMSB RGP_DRIVE RGP RGN_DRIVE RGN VGX_DRIVE VGX VG VG_A VG_B

* references and bias currents
xbias VDD VSS IREF VG VGX_DRIVE VGX vinref ib_input ib_otam ib_otaa ib_otab ib_memory bias

* input
xinput VDD VSS INP INN GCP GCN xp xn ib_input input_stage
xotam VDD VSS INP INN GCP_DRIVE GCN_DRIVE vinref ib_otam ota_m

* zero-voltage core
xzvs VDD VSS phi1 phi2 VG VG_A VG_B VGX xp xn yp yn RGP_DRIVE RGN_DRIVE ib_otaa ib_otab ib_memory
+ GP_DRIVE GP GN_DRIVE GN CMP_DRIVE CMP CMN_DRIVE CMN CMSA_DRIVE CMSA CMSB_DRIVE CMSB zvs_core

* side p's copy feeds ADCN, side n's feeds ADCP
xmux VDD VSS yn yp RGN RGP ADCP ADCN TEST selp seln test_mux

* phases and select drivers
xphases VDD VSS CLK TRACK SEL0 SEL1 phi1 phi2 selp seln phase_gen

* estimated wire loads
cw1 VG VSS 20f
cw2 VGX VSS 20f
cw3 vinref VSS 10f
cw4 GCP VSS 10f
cw5 GCN VSS 10f
cw6 xp VSS 10f
cw7 xn VSS 10f
cw8 GP VSS 10f
cw9 GN VSS 10f
cw10 yp VSS 10f
cw11 yn VSS 10f
cw12 phi1 VSS 20f
cw13 phi2 VSS 20f
cw14 ib_input VSS 5f
cw15 ib_otam VSS 5f
cw16 ib_otaa VSS 5f
cw17 ib_otab VSS 5f
cw18 ib_memory VSS 5f
cw19 RGP VSS 5f
cw20 RGN VSS 5f
.ends channel_core
