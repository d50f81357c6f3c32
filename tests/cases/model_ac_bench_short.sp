* model test case: closed-loop bench without the bias bank
.include $ROOT/circuits/meeda.sp
.include $ROOT/circuits/meeda_core.sp
.include $ROOT/circuits/meeda_gain.sp
vinp sp 0 dc 0.25 ac 0.5
rsp sp inp 2.2k
.include $ROOT/benches/nodesets.sp
.end
