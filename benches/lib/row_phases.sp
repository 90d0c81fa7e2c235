* 1.8 V row phases for the one-segment benches, 1 ns edges
* Rows come in pairs: in row A pixel 30 is read and pixel 31 shuttered, in row B the other way round.
* The last row B starts at T0. The sink's enable runs in every row, and each read of pixel 31
* follows a real read of pixel 30, as in the array where the row above was read just before.
* A shutter (RST 0 to 60 ns, TX 10 to 50 ns) shares the hard reset of the row being read (pixel
* supply low 10 to 30 ns), so the shutter leaves the photodiode at one level whatever it held
* before, with one pixel-supply pulse a row. A pixel's charge is collected in its read row, from 150
* to 250 ns.
.subckt row_phases in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp
+ params: t0=24.4u pairs=2
.param ta={t0-(2*pairs-1)*1u} tb={t0-(2*pairs-2)*1u}

* column phases, every row
Vshr in_shr 0 pulse(0 {vdd_logic} {ta} 1n 1n 369n 1u {2*pairs})
Vshs in_shs 0 pulse(0 {vdd_logic} {ta+490n} 1n 1n 389n 1u {2*pairs})
Ven in_en 0 pulse(0 {vdd_logic} {ta} 1n 1n 899n 1u {2*pairs})
Vseg in_seg 0 pulse(0 {vdd_logic} {ta} 1n 1n 999n 1u {2*pairs})
Vrd in_rd 0 pulse(0 {vdd_logic} {ta+10n} 1n 1n 19n 1u {2*pairs})
* TX boost phase to the row drivers, 10 to 20 ns: TX at 4.5 V in a shutter while it is high
Vtxb in_txb 0 pulse(0 {vdd_logic} {ta+10n} 1n 1n 9n 1u {2*pairs})
Vclamp in_clamp 0 pulse(0 {vdd_logic} {ta} 1n 1n 69n 1u {2*pairs})

* pixel 30, read in rows A and shuttered at the start of rows B
Vrst30 in_rst30 rst30_shutter pulse(0 {vdd_logic} {ta} 1n 1n 59n 2u {pairs})
Vrst30_shutter rst30_shutter 0 pulse(0 {vdd_logic} {tb} 1n 1n 59n 2u {pairs})
Vtx30 in_tx30 tx30_shutter pulse(0 {vdd_logic} {ta+400n} 1n 1n 79n 2u {pairs})
Vtx30_shutter tx30_shutter 0 pulse(0 {vdd_logic} {tb+10n} 1n 1n 39n 2u {pairs})
Vsel30 in_sel30 0 pulse(0 {vdd_logic} {ta} 1n 1n 999n 2u {pairs})

* pixel 31, shuttered at the start of rows A and read in rows B
Vrst in_rst rst_shutter pulse(0 {vdd_logic} {tb} 1n 1n 59n 2u {pairs})
Vrst_shutter rst_shutter 0 pulse(0 {vdd_logic} {ta} 1n 1n 59n 2u {pairs})
Vtx in_tx tx_read pulse(0 {vdd_logic} {ta+10n} 1n 1n 39n 2u {pairs})
Vtx_read tx_read 0 pulse(0 {vdd_logic} {tb+400n} 1n 1n 79n 2u {pairs})
Vsel in_sel 0 pulse(0 {vdd_logic} {tb} 1n 1n 999n 2u {pairs})
.ends row_phases
