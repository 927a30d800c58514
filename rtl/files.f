// SPDX-License-Identifier: Apache-2.0
// The logic's sources in dependency order (paths from the project root): the datapath, then the control
// and the top.
rtl/idryx_capture.sv
rtl/idryx_ffe.sv
rtl/idryx_dfe.sv
rtl/idryx_sslms.sv
rtl/idryx_mm.sv
rtl/idryx_prbs7.sv
rtl/idryx_offset_cal.sv
rtl/idryx_train.sv
rtl/idryx_regs.sv
rtl/idryx_rx.sv
