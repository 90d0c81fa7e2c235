* 32-pixel segment on one local bus
.subckt segment PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ PD16 PD17 PD18 PD19 PD20 PD21 PD22 PD23 PD24 PD25 PD26 PD27 PD28 PD29 PD30 PD31
+ TX0 TX1 TX2 TX3 TX4 TX5 TX6 TX7 TX8 TX9 TX10 TX11 TX12 TX13 TX14 TX15
+ TX16 TX17 TX18 TX19 TX20 TX21 TX22 TX23 TX24 TX25 TX26 TX27 TX28 TX29 TX30 TX31
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ RST16 RST17 RST18 RST19 RST20 RST21 RST22 RST23 RST24 RST25 RST26 RST27 RST28 RST29 RST30 RST31
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ SEG GBUS VDD VSS

* pixel 0 carries the segment switch
Xpix0 PD0 TX0 RST0 SEL0 LBUS LBUS GBUS SEG VDD VSS pixel

* pixels 1 to 31, second switch tied off
Xpix1 PD1 TX1 RST1 SEL1 LBUS VSS VSS VSS VDD VSS pixel
Xpix2 PD2 TX2 RST2 SEL2 LBUS VSS VSS VSS VDD VSS pixel
Xpix3 PD3 TX3 RST3 SEL3 LBUS VSS VSS VSS VDD VSS pixel
Xpix4 PD4 TX4 RST4 SEL4 LBUS VSS VSS VSS VDD VSS pixel
Xpix5 PD5 TX5 RST5 SEL5 LBUS VSS VSS VSS VDD VSS pixel
Xpix6 PD6 TX6 RST6 SEL6 LBUS VSS VSS VSS VDD VSS pixel
Xpix7 PD7 TX7 RST7 SEL7 LBUS VSS VSS VSS VDD VSS pixel
Xpix8 PD8 TX8 RST8 SEL8 LBUS VSS VSS VSS VDD VSS pixel
Xpix9 PD9 TX9 RST9 SEL9 LBUS VSS VSS VSS VDD VSS pixel
Xpix10 PD10 TX10 RST10 SEL10 LBUS VSS VSS VSS VDD VSS pixel
Xpix11 PD11 TX11 RST11 SEL11 LBUS VSS VSS VSS VDD VSS pixel
Xpix12 PD12 TX12 RST12 SEL12 LBUS VSS VSS VSS VDD VSS pixel
Xpix13 PD13 TX13 RST13 SEL13 LBUS VSS VSS VSS VDD VSS pixel
Xpix14 PD14 TX14 RST14 SEL14 LBUS VSS VSS VSS VDD VSS pixel
Xpix15 PD15 TX15 RST15 SEL15 LBUS VSS VSS VSS VDD VSS pixel
Xpix16 PD16 TX16 RST16 SEL16 LBUS VSS VSS VSS VDD VSS pixel
Xpix17 PD17 TX17 RST17 SEL17 LBUS VSS VSS VSS VDD VSS pixel
Xpix18 PD18 TX18 RST18 SEL18 LBUS VSS VSS VSS VDD VSS pixel
Xpix19 PD19 TX19 RST19 SEL19 LBUS VSS VSS VSS VDD VSS pixel
Xpix20 PD20 TX20 RST20 SEL20 LBUS VSS VSS VSS VDD VSS pixel
Xpix21 PD21 TX21 RST21 SEL21 LBUS VSS VSS VSS VDD VSS pixel
Xpix22 PD22 TX22 RST22 SEL22 LBUS VSS VSS VSS VDD VSS pixel
Xpix23 PD23 TX23 RST23 SEL23 LBUS VSS VSS VSS VDD VSS pixel
Xpix24 PD24 TX24 RST24 SEL24 LBUS VSS VSS VSS VDD VSS pixel
Xpix25 PD25 TX25 RST25 SEL25 LBUS VSS VSS VSS VDD VSS pixel
Xpix26 PD26 TX26 RST26 SEL26 LBUS VSS VSS VSS VDD VSS pixel
Xpix27 PD27 TX27 RST27 SEL27 LBUS VSS VSS VSS VDD VSS pixel
Xpix28 PD28 TX28 RST28 SEL28 LBUS VSS VSS VSS VDD VSS pixel
Xpix29 PD29 TX29 RST29 SEL29 LBUS VSS VSS VSS VDD VSS pixel
Xpix30 PD30 TX30 RST30 SEL30 LBUS VSS VSS VSS VDD VSS pixel
Xpix31 PD31 TX31 RST31 SEL31 LBUS VSS VSS VSS VDD VSS pixel
.ends segment
