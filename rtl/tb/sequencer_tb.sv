`timescale 1ns/1ps
// Row sequencer and decoder against a model of the row timeline, at every clock.
module sequencer_tb;

    localparam int ROWS = 1024;
    localparam int SEGMENT_ROWS = 32;
    localparam int SEGMENTS = ROWS / SEGMENT_ROWS;
    localparam int CLOCKS_PER_ROW = 100;
    localparam int CLOCK_NS = 10;
    localparam int FRAME_CLOCKS = ROWS * CLOCKS_PER_ROW;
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

    // reference model, from the row timeline in ns
    bit     model_running = 1'b0;
    longint model_clocks;
    int     model_start;
    int     model_exposure;
    realtime last_rise = -1.0;
    realtime last_reset = -1.0;

    int mismatches = 0;
    int off_edge_changes = 0;
    longint clocks_checked = 0;
    int reset_checks = 0;
    int wraps = 0;
    int mid_row_resets = 0;
    int edgeless_resets = 0;

    // the first edge after rst_n rises takes the start row and the exposure
    always @(posedge clk) begin
        last_rise = $realtime;
        if (rst_n === 1'b1 && !model_running) begin
            model_running = 1'b1;
            model_clocks = 0;
            model_start = start_row;
            model_exposure = exposure;
        end else if (rst_n === 1'b1) begin
            model_clocks++;
            if (model_clocks % CLOCKS_PER_ROW == 0 && model_row() == 0)
                wraps++;
        end
    end

    always @(negedge rst_n) begin
        last_reset = $realtime;
        if (model_running && model_clocks % CLOCKS_PER_ROW != 0)
            mid_row_resets++;
        model_running = 1'b0;
    end

    function automatic int model_row();
        return (model_start + int'(model_clocks / CLOCKS_PER_ROW)) % ROWS;
    endfunction

    function automatic bit high(int time_ns, int rise_ns, int fall_ns);
        return time_ns >= rise_ns && time_ns < fall_ns;
    endfunction

    task automatic fail(string name, string got, string expected);
        mismatches++;
        if (mismatches <= REPORTED)
            $display("mismatch at %0.1f ns: %s is %s, expected %s (model running %0d, clock %0d of the run)",
                     $realtime, name, got, expected, model_running, model_clocks);
    endtask

    task automatic compare_bit(string name, logic got, logic expected);
        if (got !== expected)
            fail(name, $sformatf("%b", got), $sformatf("%b", expected));
    endtask

    task automatic compare_line(string name, logic [ROWS-1:0] got, logic [ROWS-1:0] expected);
        if (got !== expected)
            fail(name, $sformatf("high on %0d rows", $countones(got)), $sformatf("high on %0d rows", $countones(expected)));
    endtask

    task automatic check();
        int row = 0;
        int shutter = 0;
        int time_ns = 0;
        logic e_sel = 1'b0, e_clamp = 1'b0, e_rst = 1'b0, e_rd = 1'b0, e_shr = 1'b0, e_tx = 1'b0;
        logic e_shs = 1'b0, e_en = 1'b0, e_shutter_rst = 1'b0, e_shutter_tx = 1'b0, e_tx_boost = 1'b0;
        logic [ROWS-1:0] e_rst_line = '0, e_tx_line = '0, e_sel_line = '0;
        logic [SEGMENTS-1:0] e_seg_line = '0;

        if (model_running) begin
            row = model_row();
            shutter = (row + model_exposure) % ROWS;
            time_ns = int'(model_clocks % CLOCKS_PER_ROW) * CLOCK_NS;
            e_sel = high(time_ns, 0, 1000);
            e_clamp = high(time_ns, 0, 70);
            e_rst = high(time_ns, 0, 60);
            e_rd = high(time_ns, 10, 30);
            e_shr = high(time_ns, 0, 370);
            e_tx = high(time_ns, 400, 480);
            e_shs = high(time_ns, 490, 880);
            e_en = high(time_ns, 0, 900);
            e_shutter_rst = high(time_ns, 0, 60);
            e_shutter_tx = high(time_ns, 10, 50);
            e_tx_boost = high(time_ns, 10, 20);
            if (e_rst) e_rst_line[row] = 1'b1;
            if (e_shutter_rst) e_rst_line[shutter] = 1'b1;
            if (e_tx) e_tx_line[row] = 1'b1;
            if (e_shutter_tx) e_tx_line[shutter] = 1'b1;
            if (e_sel) e_sel_line[row] = 1'b1;
            if (e_sel) e_seg_line[row / SEGMENT_ROWS] = 1'b1;
            if (read_row !== 10'(row))
                fail("read_row", $sformatf("%0d", read_row), $sformatf("%0d", row));
            if (shutter_row !== 10'(shutter))
                fail("shutter_row", $sformatf("%0d", shutter_row), $sformatf("%0d", shutter));
            clocks_checked++;
        end else begin
            if ($isunknown(read_row)) fail("read_row", "unknown", "known");
            if ($isunknown(shutter_row)) fail("shutter_row", "unknown", "known");
            reset_checks++;
        end

        compare_bit("sel", sel, e_sel);
        compare_bit("clamp", clamp, e_clamp);
        compare_bit("rst", rst, e_rst);
        compare_bit("rd", rd, e_rd);
        compare_bit("shr", shr, e_shr);
        compare_bit("tx", tx, e_tx);
        compare_bit("shs", shs, e_shs);
        compare_bit("en", en, e_en);
        compare_bit("shutter_rst", shutter_rst, e_shutter_rst);
        compare_bit("shutter_tx", shutter_tx, e_shutter_tx);
        compare_bit("tx_boost", tx_boost, e_tx_boost);
        compare_line("rst_line", rst_line, e_rst_line);
        compare_line("tx_line", tx_line, e_tx_line);
        compare_line("sel_line", sel_line, e_sel_line);
        if (seg_line !== e_seg_line)
            fail("seg_line", $sformatf("%h", seg_line), $sformatf("%h", e_seg_line));
    endtask

    // mid-clock checks, and one right after each reset is asserted
    always @(negedge clk) check();

    always @(negedge rst_n) #0.1 check();

    // outputs move only on a rising edge of clk, or as reset is asserted, from the first reset on
    always @(read_row, shutter_row, rst, tx, sel, shutter_rst, shutter_tx, shr, shs, en, rd, tx_boost, clamp,
             rst_line, tx_line, sel_line, seg_line)
        if (last_reset >= 0.0 && $realtime != last_rise && $realtime != last_reset) begin
            off_edge_changes++;
            fail("output timing", "changed between edges", "changes on a rising edge");
        end

    task automatic run(longint clocks);
        repeat (clocks) @(posedge clk);
    endtask

    // reset between two edges, held for some edges, with the start row and exposure of the next run
    task automatic reset_for(int edges, int start, int rows_ahead);
        #3 rst_n = 1'b0;
        #1 start_row = 10'(start);
        exposure = 10'(rows_ahead);
        run(edges);
        #4 rst_n = 1'b1;
    endtask

    initial begin
        rst_n = 1'bx;
        start_row = 10'd1000;
        exposure = 10'd37;

        // power-up reset, then three frames from row 1000
        #1 rst_n = 1'b0;
        run(3);
        #2 rst_n = 1'b1;
        run(3 * FRAME_CLOCKS + 45 * CLOCKS_PER_ROW + 45);

        // reset in TX of a row, exposure of a whole frame less one row
        reset_for(4, 3, 1023);
        run(50 * CLOCKS_PER_ROW + 13);

        // reset that sees no clock edge, with a new start row
        #2 rst_n = 1'b0;
        start_row = 10'd200;
        #4 rst_n = 1'b1;
        edgeless_resets++;
        run(20 * CLOCKS_PER_ROW + 88);

        // inputs that move while running are not taken
        start_row = 10'd555;
        exposure = 10'd9;
        run(10 * CLOCKS_PER_ROW);

        // last row first, shortest exposure
        reset_for(2, 1023, 1);
        run(30 * CLOCKS_PER_ROW + 60);
        reset_for(1, 31, 512);
        run(70 * CLOCKS_PER_ROW);
        @(negedge clk);

        $display("clocks_checked = %0d", clocks_checked);
        $display("frames_checked = %0.3f", real'(clocks_checked) / FRAME_CLOCKS);
        $display("reset_checks = %0d", reset_checks);
        $display("wraps = %0d", wraps);
        $display("mid_row_resets = %0d", mid_row_resets);
        $display("edgeless_resets = %0d", edgeless_resets);
        $display("off_edge_changes = %0d", off_edge_changes);
        $display("mismatches = %0d", mismatches);
        $display("bench done");
        $finish;
    end

endmodule
