.subckt detector x1p x1n vref clk det_en ph_hi ph_lo ph_sig gate cmp_clk fast slow ibias vdd vss

* INPUT BUFFERS
xben en det_en vdd vss sg13g2_buf_2
xien en_b en vdd vss sg13g2_inv_1
xbhi phh ph_hi vdd vss sg13g2_buf_1
xblo phl ph_lo vdd vss sg13g2_buf_1
xbsg phs ph_sig vdd vss sg13g2_buf_1
xbgt gt gate vdd vss sg13g2_buf_1
xbcc cmpck cmp_clk vdd vss sg13g2_buf_2

* CLOCKS
* The clock stops while det_en is low, so the disabled detector draws no current.
xgck ck clk en vdd vss sg13g2_and2_2
xick ckb ck vdd vss sg13g2_inv_2
xdck ckd ck vdd vss sg13g2_dlygate4sd3_1
xock cko ck ckd vdd vss sg13g2_or2_1
xsqn sqr_b ck ckd vdd vss sg13g2_nand2_1
xsqa sqr sqr_b vdd vss sg13g2_inv_1

* PERIOD PARITY
* u toggles at falling edges and v takes u_b at rising edges. A measurement
* starts when rst opens and ends when trk opens, and both follow the falling
* edge of ck through one gate, never through a flop, so every interval is one
* clock period long to within a gate delay.
xfu u u_b ckb u_b en vdd vss sg13g2_dfrbp_1
xfv v v_b ck u_b en vdd vss sg13g2_dfrbp_1

* UNIT A CONTROLS
xrsa rsta ckb u vdd vss sg13g2_nor2_2
xrsab rsta_b rsta vdd vss sg13g2_inv_2
xtka trka_b v ck vdd vss sg13g2_nor2_2
xtkai trka trka_b vdd vss sg13g2_inv_2
xoua outa cko v vdd vss sg13g2_nor2_1
xouai outa_b outa vdd vss sg13g2_inv_1

* UNIT B CONTROLS
xrsb rstb ckb u_b vdd vss sg13g2_nor2_2
xrsbb rstb_b rstb vdd vss sg13g2_inv_2
xtkb trkb_b v_b ck vdd vss sg13g2_nor2_2
xtkbi trkb trkb_b vdd vss sg13g2_inv_2
xoub outb cko v_b vdd vss sg13g2_nor2_1
xoubi outb_b outb vdd vss sg13g2_inv_1

* INPUT SELECTOR
xmsi msig_b phs vdd vss sg13g2_inv_1
xhan hia_b phh v vdd vss sg13g2_nand2_1
xhai hia hia_b vdd vss sg13g2_inv_1
xhbn hib_b phh v_b vdd vss sg13g2_nand2_1
xhbi hib hib_b vdd vss sg13g2_inv_1
xlan loa_b phl v vdd vss sg13g2_nand2_1
xlai loa loa_b vdd vss sg13g2_inv_1
xlbn lob_b phl v_b vdd vss sg13g2_nand2_1
xlbi lob lob_b vdd vss sg13g2_inv_1
xsp x1p mp phs msig_b vdd vss tgate
xsn x1n mn phs msig_b vdd vss tgate
xhap tphi mp hia hia_b vdd vss tgate
xhan2 tnhi mn hia hia_b vdd vss tgate
xhbp tnhi mp hib hib_b vdd vss tgate
xhbn2 tphi mn hib hib_b vdd vss tgate
xlap tplo mp loa loa_b vdd vss tgate
xlan2 tnlo mn loa loa_b vdd vss tgate
xlbp tnlo mp lob lob_b vdd vss tgate
xlbn2 tplo mn lob lob_b vdd vss tgate

* REFERENCE
xrd vref en vcm tphi tplo tnlo tnhi vss refdiv

* SAMPLING UNITS
xua mp mn sqp sqn vcm trka trka_b rsta rsta_b outa outa_b vdd vss cdsunit
xub mp mn sqp sqn vcm trkb trkb_b rstb rstb_b outb outb_b vdd vss cdsunit
xzp sqp vcm sqr sqr_b vdd vss tgate
xzn sqn vcm sqr sqr_b vdd vss tgate

* SQUARER
xsq sqp sqn sqo ibias en en_b vdd vss squarer

* AVERAGER ENABLES
* Each phase feeds two averagers, so the squarer load is the same in every
* phase. The two signal copies start from hi and from lo, and each meets one
* comparator input, so the comparator kickback is balanced. A sampling
* capacitor tracks only in gated periods, so it always starts from the last
* gated sample and the squarer settles from the same level in every phase.
xehb ehi_b phh vdd vss sg13g2_inv_1
xelb elo_b phl vdd vss sg13g2_inv_1
xesf esf_b phh phs vdd vss sg13g2_nor2_1
xess ess_b phl phs vdd vss sg13g2_nor2_1
xesfi esf esf_b vdd vss sg13g2_inv_1
xessi ess ess_b vdd vss sg13g2_inv_1
xgtb gt_b gt vdd vss sg13g2_inv_1
xthi tkh cko ehi_b gt_b vdd vss sg13g2_nor3_1
xtlo tkl cko elo_b gt_b vdd vss sg13g2_nor3_1
xtsf tksf cko esf_b gt_b vdd vss sg13g2_nor3_1
xtss tkss cko ess_b gt_b vdd vss sg13g2_nor3_1
xthib tkh_b tkh vdd vss sg13g2_inv_1
xtlob tkl_b tkl vdd vss sg13g2_inv_1
xtsfb tksf_b tksf vdd vss sg13g2_inv_1
xtssb tkss_b tkss vdd vss sg13g2_inv_1
xshi shh_b sqr gt phh vdd vss sg13g2_nand3_1
xslo shl_b sqr gt phl vdd vss sg13g2_nand3_1
xssf shsf_b sqr gt esf vdd vss sg13g2_nand3_1
xsss shss_b sqr gt ess vdd vss sg13g2_nand3_1
xshii shh shh_b vdd vss sg13g2_inv_1
xsloi shl shl_b vdd vss sg13g2_inv_1
xssfi shsf shsf_b vdd vss sg13g2_inv_1
xsssi shss shss_b vdd vss sg13g2_inv_1

* AVERAGERS
xahi sqo hold_hi tkh tkh_b shh shh_b vdd vss averager
xalo sqo hold_lo tkl tkl_b shl shl_b vdd vss averager
xasf sqo hold_sf tksf tksf_b shsf shsf_b vdd vss averager
xass sqo hold_ss tkss tkss_b shss shss_b vdd vss averager

* COMPARATORS
* The squarer output falls as the increment grows.
xcf hold_hi hold_sf cmpck cf vdd vss dcomp
xcs hold_ss hold_lo cmpck cs vdd vss dcomp
xbf fast cf vdd vss sg13g2_buf_1
xbs slow cs vdd vss sg13g2_buf_1

.ends detector
