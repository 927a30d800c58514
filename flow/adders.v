// SPDX-License-Identifier: Apache-2.0
// Idryx: the adder map of the logic's synthesis (flow/config.mk's ADDER_MAP_FILE), read by Yosys's techmap
// after extract_fa. A full adder ($fa bit with three live inputs) becomes the kit's full-adder cell; a bit
// with a constant-zero input (a half adder) is left as a plain XOR and AND for ABC, which maps and sizes it
// with the logic around it.
// Why not the kit's half-adder cell: it comes in one drive (xp5) with inverted outputs, so each needs two
// inverters and cannot be sized; the increments and counters of the control logic became chains of them.
(* techmap_celltype = "$fa" *)
module _idryx_fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  (* force_downto *) input  [WIDTH-1:0] A, B, C;
  (* force_downto *) output [WIDTH-1:0] X, Y;        // X: the carry, Y: the sum
  parameter _TECHMAP_CONSTVAL_A_ = WIDTH'bx;
  parameter _TECHMAP_CONSTVAL_B_ = WIDTH'bx;
  parameter _TECHMAP_CONSTVAL_C_ = WIDTH'bx;
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : g_bit
      if (_TECHMAP_CONSTVAL_A_[i] === 1'b0) begin : g_ha_a
        assign X[i] = B[i] & C[i];
        assign Y[i] = B[i] ^ C[i];
      end else if (_TECHMAP_CONSTVAL_B_[i] === 1'b0) begin : g_ha_b
        assign X[i] = A[i] & C[i];
        assign Y[i] = A[i] ^ C[i];
      end else if (_TECHMAP_CONSTVAL_C_[i] === 1'b0) begin : g_ha_c
        assign X[i] = A[i] & B[i];
        assign Y[i] = A[i] ^ B[i];
      end else begin : g_fa
        wire nx, ny;
        FAx1_ASAP7_75t_R u_fa (.A(A[i]), .B(B[i]), .CI(C[i]), .CON(nx), .SN(ny));
        assign X[i] = ~nx;
        assign Y[i] = ~ny;
      end
    end
  endgenerate
endmodule
