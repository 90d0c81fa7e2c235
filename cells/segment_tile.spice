* three segments side by side at the 7 um pitch, row lines and VSS shared
.subckt segment_tile TX0 TX1 TX2 TX3 TX4 TX5 TX6 TX7 TX8 TX9 TX10 TX11 TX12 TX13 TX14 TX15
+ TX16 TX17 TX18 TX19 TX20 TX21 TX22 TX23 TX24 TX25 TX26 TX27 TX28 TX29 TX30 TX31
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ RST16 RST17 RST18 RST19 RST20 RST21 RST22 RST23 RST24 RST25 RST26 RST27 RST28 RST29 RST30 RST31
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ SEG GBUS_LEFT GBUS_MIDDLE GBUS_RIGHT VDD_LEFT VDD_MIDDLE VDD_RIGHT VSS

* left column, photodiodes internal
Xleft PD0_LEFT PD1_LEFT PD2_LEFT PD3_LEFT PD4_LEFT PD5_LEFT PD6_LEFT PD7_LEFT PD8_LEFT PD9_LEFT PD10_LEFT PD11_LEFT PD12_LEFT PD13_LEFT PD14_LEFT PD15_LEFT
+ PD16_LEFT PD17_LEFT PD18_LEFT PD19_LEFT PD20_LEFT PD21_LEFT PD22_LEFT PD23_LEFT PD24_LEFT PD25_LEFT PD26_LEFT PD27_LEFT PD28_LEFT PD29_LEFT PD30_LEFT PD31_LEFT
+ TX0 TX1 TX2 TX3 TX4 TX5 TX6 TX7 TX8 TX9 TX10 TX11 TX12 TX13 TX14 TX15
+ TX16 TX17 TX18 TX19 TX20 TX21 TX22 TX23 TX24 TX25 TX26 TX27 TX28 TX29 TX30 TX31
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ RST16 RST17 RST18 RST19 RST20 RST21 RST22 RST23 RST24 RST25 RST26 RST27 RST28 RST29 RST30 RST31
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ SEG GBUS_LEFT VDD_LEFT VSS segment

* middle column, photodiodes internal
Xmiddle PD0_MIDDLE PD1_MIDDLE PD2_MIDDLE PD3_MIDDLE PD4_MIDDLE PD5_MIDDLE PD6_MIDDLE PD7_MIDDLE PD8_MIDDLE PD9_MIDDLE PD10_MIDDLE PD11_MIDDLE PD12_MIDDLE PD13_MIDDLE PD14_MIDDLE PD15_MIDDLE
+ PD16_MIDDLE PD17_MIDDLE PD18_MIDDLE PD19_MIDDLE PD20_MIDDLE PD21_MIDDLE PD22_MIDDLE PD23_MIDDLE PD24_MIDDLE PD25_MIDDLE PD26_MIDDLE PD27_MIDDLE PD28_MIDDLE PD29_MIDDLE PD30_MIDDLE PD31_MIDDLE
+ TX0 TX1 TX2 TX3 TX4 TX5 TX6 TX7 TX8 TX9 TX10 TX11 TX12 TX13 TX14 TX15
+ TX16 TX17 TX18 TX19 TX20 TX21 TX22 TX23 TX24 TX25 TX26 TX27 TX28 TX29 TX30 TX31
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ RST16 RST17 RST18 RST19 RST20 RST21 RST22 RST23 RST24 RST25 RST26 RST27 RST28 RST29 RST30 RST31
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ SEG GBUS_MIDDLE VDD_MIDDLE VSS segment

* right column, photodiodes internal
Xright PD0_RIGHT PD1_RIGHT PD2_RIGHT PD3_RIGHT PD4_RIGHT PD5_RIGHT PD6_RIGHT PD7_RIGHT PD8_RIGHT PD9_RIGHT PD10_RIGHT PD11_RIGHT PD12_RIGHT PD13_RIGHT PD14_RIGHT PD15_RIGHT
+ PD16_RIGHT PD17_RIGHT PD18_RIGHT PD19_RIGHT PD20_RIGHT PD21_RIGHT PD22_RIGHT PD23_RIGHT PD24_RIGHT PD25_RIGHT PD26_RIGHT PD27_RIGHT PD28_RIGHT PD29_RIGHT PD30_RIGHT PD31_RIGHT
+ TX0 TX1 TX2 TX3 TX4 TX5 TX6 TX7 TX8 TX9 TX10 TX11 TX12 TX13 TX14 TX15
+ TX16 TX17 TX18 TX19 TX20 TX21 TX22 TX23 TX24 TX25 TX26 TX27 TX28 TX29 TX30 TX31
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ RST16 RST17 RST18 RST19 RST20 RST21 RST22 RST23 RST24 RST25 RST26 RST27 RST28 RST29 RST30 RST31
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ SEG GBUS_RIGHT VDD_RIGHT VSS segment
.ends segment_tile
