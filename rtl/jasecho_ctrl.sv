// Reset sequencer and mode latches of the Jasecho receive front end.
// The gain and test_en latches are open while reset is high and close on its falling edge, so the
// pins only take effect at a reset. Every reset switch closes as soon as reset rises. When reset
// falls, the switches open in the order PGA, TIA, S2D. The gaps come from two analog release
// delays (circuits/release.spice) that return as tia_late and s2d_late.

module jasecho_ctrl #(
    parameter int LeadCells = 4  // latch closes before the PGA opens
) (
    input  logic reset,
    input  logic gain1,
    input  logic gain0,
    input  logic test_en,
    input  logic tia_late,
    input  logic s2d_late,
    output logic pga_rst,
    output logic pga_rst_b,
    output logic tia_rst,
    output logic tia_rst_b,
    output logic s2d_rst,
    output logic s2d_rst_b,
    output logic test,
    output logic test_b,
    output logic sel12,
    output logic sel12_b,
    output logic sel6,
    output logic sel6_b
);

  logic [1:0] gain_q;
  logic test_q;

  // Mode latches, transparent while reset is high. They are kit cells with fixed names
  // because DC-point benches reach their storage nodes to set the state.
  (* keep *) sky130_fd_sc_hd__dlxtp_1 gain1_latch (.D(gain1), .GATE(reset), .Q(gain_q[1]));
  (* keep *) sky130_fd_sc_hd__dlxtp_1 gain0_latch (.D(gain0), .GATE(reset), .Q(gain_q[0]));
  (* keep *) sky130_fd_sc_hd__dlxtp_1 test_latch (.D(test_en), .GATE(reset), .Q(test_q));

  // release sequence: pga_rst feeds the TIA's delay, tia_rst the S2D's
  logic pga_late;

  jasecho_delay #(.Cells(LeadCells)) lead_delay (.a(reset), .x(pga_late));

  // Switch drivers. Each pair is an or2 and a nor2 on the same inputs, sized so that its two
  // edges cross mid-rail within 0.13 ns of each other at every corner, and the N and
  // P switch charges cancel. The TIA pair drives about 60 um of nfet and 120 um of pfet gate
  // and the drawn wiring to them, the PGA pair also the FVF's filter bypasses.
  (* keep *) sky130_fd_sc_hd__or2_1 pga_rst_drive (.A(reset), .B(pga_late), .X(pga_rst));
  (* keep *) sky130_fd_sc_hd__nor2_2 pga_rst_b_drive (.A(reset), .B(pga_late), .Y(pga_rst_b));
  (* keep *) sky130_fd_sc_hd__or2_4 tia_rst_drive (.A(reset), .B(tia_late), .X(tia_rst));
  (* keep *) sky130_fd_sc_hd__nor2_8 tia_rst_b_drive (.A(reset), .B(tia_late), .Y(tia_rst_b));
  (* keep *) sky130_fd_sc_hd__or2_1 s2d_rst_drive (.A(reset), .B(s2d_late), .X(s2d_rst));
  (* keep *) sky130_fd_sc_hd__nor2_1 s2d_rst_b_drive (.A(reset), .B(s2d_late), .Y(s2d_rst_b));

  // Cf bank thermometer: 00 6 dB, 01 12 dB, 1x 18 dB
  assign sel12   = ~gain_q[1];
  assign sel6    = ~gain_q[1] & ~gain_q[0];
  assign sel12_b = ~sel12;
  assign sel6_b  = ~sel6;

  assign test   = test_q;
  assign test_b = ~test_q;

endmodule

// Chain of kit delay cells. Synthesis keeps the instances as they are.
module jasecho_delay #(
    parameter int Cells = 1
) (
    input  logic a,
    output logic x
);

  logic [Cells:0] tap;

  assign tap[0] = a;

  for (genvar i = 0; i < Cells; i++) begin : g_cell
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 stage (.A(tap[i]), .X(tap[i+1]));
  end

  assign x = tap[Cells];

endmodule
