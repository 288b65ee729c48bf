* the macro's circuits, for decks run by hand; signoff puts its own copies of the leaf blocks in their place
.include ../../circuits/bias.sp
.include ../../circuits/ppf.sp
.include ../../circuits/qsw.sp
.include ../../circuits/vga_bias.sp
.include ../../circuits/vga_core.sp
.include ../../circuits/ind_ct.sp
.include ../../circuits/cal_cp.sp
.include ../../circuits/cal_replica.sp
.include ../../circuits/cal_cmp.sp
.include ../../circuits/shuvm_ch.sp
.include ../../circuits/shuvm.sp
