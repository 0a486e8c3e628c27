// Clock generator

module clkgen (
    input  wire clk,
    output wire p1,
    output wire p1b,
    output wire p1e,
    output wire p2,
    output wire p2b
);

    wire clock_bar, clock_true;
    wire track, hold;
    wire early_bar;
    wire lead_mid, lead_end, p1_bar;
    wire gap_mid, gap_late, p1_delayed;
    wire p2_bar;
    wire back_mid, p2_delayed;

    // input buffers
    (* keep *) sky130_fd_sc_hd__inv_1 clock_invert (.A(clk), .Y(clock_bar));
    (* keep *) sky130_fd_sc_hd__inv_1 clock_restore (.A(clock_bar), .Y(clock_true));

    // phase gates
    (* keep *) sky130_fd_sc_hd__nor2_1 track_gate (.A(clock_bar), .B(p2_delayed), .Y(track));
    (* keep *) sky130_fd_sc_hd__nor2_1 hold_gate (.A(clock_true), .B(p1_delayed), .Y(hold));

    // early phase
    (* keep *) sky130_fd_sc_hd__inv_2 early_invert (.A(track), .Y(early_bar));
    (* keep *) sky130_fd_sc_hd__inv_4 early_drive (.A(early_bar), .Y(p1e));

    // lead delay
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 lead_long (.A(track), .X(lead_mid));
    (* keep *) sky130_fd_sc_hd__dlygate4sd1_1 lead_short (.A(lead_mid), .X(lead_end));

    // track phase drivers
    (* keep *) sky130_fd_sc_hd__inv_2 track_invert (.A(lead_end), .Y(p1_bar));
    (* keep *) sky130_fd_sc_hd__inv_4 track_complement (.A(lead_end), .Y(p1b));
    (* keep *) sky130_fd_sc_hd__inv_4 track_drive (.A(p1_bar), .Y(p1));

    // hold-edge gap delay
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 gap_first (.A(p1), .X(gap_mid));
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 gap_second (.A(gap_mid), .X(gap_late));
    (* keep *) sky130_fd_sc_hd__dlygate4sd1_1 gap_last (.A(gap_late), .X(p1_delayed));

    // hold phase drivers
    (* keep *) sky130_fd_sc_hd__inv_2 hold_invert (.A(hold), .Y(p2_bar));
    (* keep *) sky130_fd_sc_hd__inv_4 hold_complement (.A(hold), .Y(p2b));
    (* keep *) sky130_fd_sc_hd__inv_4 hold_drive (.A(p2_bar), .Y(p2));

    // track-edge gap delay
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 back_long (.A(p2), .X(back_mid));
    (* keep *) sky130_fd_sc_hd__dlygate4sd1_1 back_short (.A(back_mid), .X(p2_delayed));

endmodule
