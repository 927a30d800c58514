* Idryx lane: PAM4 PRBS7, mid8 channel, rx_lane in transistors
.include $ROOT/channels/chan_mid8.sp
.include $ROOT/circuits/rx_afe.sp
Vsup vsup 0 {vdd}
Xch txp txn padp padn chan_mid8
Xlane padp padn ck0 ck1 ck2 ck3 0 0 vsup 0 0 q0_0 q0_1
+ vsup 0 rx_lane
.end
