`timescale 1ns/1ps
// Unknown outputs of the row sequencer and decoder during and after reset.
module reset_test;

    localparam int ROWS = 1024;
    localparam int SEGMENT_ROWS = 32;
    localparam int SEGMENTS = ROWS / SEGMENT_ROWS;
    localparam int CLOCKS_PER_ROW = 100;
    localparam int CLOCK_NS = 10;
    localparam int REPORTED = 20;

    logic                  clk = 1'b0;
    logic                  rst_n;
    logic [9:0]            start_row;
    logic [9:0]            exposure;
    logic [9:0]            read_row;
    logic [9:0]            shutter_row;
    logic                  rst, tx, sel, shutter_rst, shutter_tx, shr, shs, en, rd, tx_boost, clamp;
    logic [ROWS-1:0]       rst_line, tx_line, sel_line;
    logic [SEGMENTS-1:0]   seg_line;

    row_sequencer sequencer (
        .clk, .rst_n, .start_row, .exposure, .read_row, .shutter_row,
        .rst, .tx, .sel, .shutter_rst, .shutter_tx, .shr, .shs, .en, .rd, .tx_boost, .clamp
    );

    row_decoder #(.ROWS(ROWS), .SEGMENT_ROWS(SEGMENT_ROWS)) decoder (
        .read_row, .shutter_row, .rst, .tx, .sel, .shutter_rst, .shutter_tx,
        .rst_line, .tx_line, .sel_line, .seg_line
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    bit checking = 1'b0;
    int unknowns = 0;
    int checks = 0;
    int changes_seen = 0;
    bit power_up_rows_wrong = 0;

    task automatic count(string name, bit unknown, string where);
        if (unknown) begin
            unknowns++;
            if (unknowns <= REPORTED)
                $display("unknown at %0.1f ns (%s): %s", $realtime, where, name);
        end
    endtask

    task automatic sample(string where);
        checks++;
        count("read_row", $isunknown(read_row), where);
        count("shutter_row", $isunknown(shutter_row), where);
        count("rst", $isunknown(rst), where);
        count("tx", $isunknown(tx), where);
        count("sel", $isunknown(sel), where);
        count("shutter_rst", $isunknown(shutter_rst), where);
        count("shutter_tx", $isunknown(shutter_tx), where);
        count("shr", $isunknown(shr), where);
        count("shs", $isunknown(shs), where);
        count("en", $isunknown(en), where);
        count("rd", $isunknown(rd), where);
        count("tx_boost", $isunknown(tx_boost), where);
        count("clamp", $isunknown(clamp), where);
        count("rst_line", $isunknown(rst_line), where);
        count("tx_line", $isunknown(tx_line), where);
        count("sel_line", $isunknown(sel_line), where);
        count("seg_line", $isunknown(seg_line), where);
    endtask

    // any output that turns unknown once reset has been asserted, between the samples too
    always @(read_row, shutter_row, rst, tx, sel, shutter_rst, shutter_tx, shr, shs, en, rd, tx_boost, clamp,
             rst_line, tx_line, sel_line, seg_line)
        if (checking) begin
            changes_seen++;
            sample("on a change");
        end

    task automatic mid_clocks(int clocks, string where);
        repeat (clocks) begin
            @(negedge clk);
            sample(where);
        end
    endtask

    initial begin
        // power-up reset that sees no clock edge: rst_n low from 0 to 2 ns, first rising edge at 5 ns
        rst_n = 1'b0;
        start_row = 10'd517;
        exposure = 10'd200;
        // checked from 0.1 ns, after time 0's own evaluation
        #0.1 checking = 1'b1;
        sample("power-up reset, before any clock edge");
        #1.9 rst_n = 1'b1;
        #0.1 sample("power-up reset released, before the first clock edge");
        mid_clocks(2 * CLOCKS_PER_ROW + 30, "after power-up reset");
        if (read_row !== 10'd519 || shutter_row !== 10'(519 + 200))
            power_up_rows_wrong = 1;

        // reset asserted during TX of a row
        @(posedge clk);
        repeat (12) @(posedge clk);
        #3 rst_n = 1'b0;
        #0.1 sample("reset asserted within a row");
        mid_clocks(2, "reset");
        #2 rst_n = 1'b1;
        mid_clocks(CLOCKS_PER_ROW + 10, "after reset within a row");

        // reset that sees no clock edge
        #1 rst_n = 1'b0;
        #0.1 sample("short reset");
        #2 rst_n = 1'b1;
        mid_clocks(CLOCKS_PER_ROW, "after short reset");

        $display("reset_checks = %0d", checks);
        $display("reset_changes = %0d", changes_seen);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_rows_wrong = %0d", power_up_rows_wrong);
        $display("reset test done");
        $finish;
    end

endmodule
