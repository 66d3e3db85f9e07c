// Gated counter reset test: no unknown output from reset on
`timescale 1ns / 1ps

module gated_counter_reset_tb;

    localparam real PERIOD = 2000.0;
    localparam real DRIVE_DELAY = 1.0;
    localparam real SETTLE = 10.0;
    localparam int SHOWN = 20;

    logic        clk = 1'b0;
    logic        rst_q_n = 1'bx;
    logic        dis = 1'bx;
    logic        rng = 1'bx;
    logic [4:0]  k = 'x;
    logic [16:0] code;
    logic        code_rng, valid, overload;

    gated_counter dut (
        .clk(clk), .rst_q_n(rst_q_n), .dis(dis), .rng(rng), .k(k),
        .code(code), .code_rng(code_rng), .valid(valid), .overload(overload)
    );

    always #(PERIOD / 2) clk = ~clk;

    bit         checking = 0;
    int         checks = 0;
    int         unknown = 0;
    int         codes = 0;
    bit [15:0]  lfsr = 16'hace1;

    task automatic look(input string where);
        checks++;
        if ($isunknown(code))     note(where, $sformatf("code %b", code));
        if ($isunknown(code_rng)) note(where, $sformatf("code_rng %b", code_rng));
        if ($isunknown(valid))    note(where, $sformatf("valid %b", valid));
        if ($isunknown(overload)) note(where, $sformatf("overload %b", overload));
        if (valid === 1'b1 && where == "falling edge") codes++;
    endtask

    task automatic note(input string where, input string what);
        unknown++;
        if (unknown <= SHOWN)
            $display("gated_counter_reset_tb unknown: %s at %0d ns: %s", where, $time, what);
    endtask

    // check every output after each clock edge
    always @(posedge clk) if (checking) begin
        #(SETTLE);
        look("rising edge");
    end
    always @(negedge clk) if (checking) begin
        #(SETTLE);
        look("falling edge");
    end

    // drive one clock as the converter does, just after the rising edge
    task automatic clock(input logic reset_n, input logic discharge, input logic range_bit, input logic [4:0] gate);
        @(posedge clk);
        #(DRIVE_DELAY);
        rst_q_n = reset_n;
        dis = discharge;
        rng = range_bit;
        k = gate;
    endtask

    // draw dis from a 16-bit LFSR, high about one clock in four
    function automatic logic next_dis();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        return lfsr[0] & lfsr[1];
    endfunction

    task automatic run(input int clocks, input logic range_bit, input logic [4:0] gate);
        repeat (clocks) clock(1'b1, next_dis(), range_bit, gate);
    endtask

    initial begin
        // run two clocks with every input unknown
        repeat (2) @(posedge clk);

        // assert reset with dis, rng and k still unknown, then toggle dis and rng under reset
        #(DRIVE_DELAY);
        rst_q_n = 1'b0;
        checking = 1;
        #(SETTLE);
        look("reset assertion");
        repeat (2) clock(1'b0, 1'bx, 1'bx, 'x);
        for (int index = 0; index < 6; index++)
            clock(1'b0, index[0], index[1], 5'd8);

        // release, then run gates with dis toggling and rng changing inside them
        run(2 * 256 + 40, 1'b0, 5'd8);
        run(2 * 256 + 10, 1'b1, 5'd8);
        run(100, 1'b0, 5'd9);
        run(2 * 512 + 3, 1'b0, 5'd9);

        // assert reset between clock edges inside a gate, then release
        @(negedge clk);
        #(PERIOD / 4);
        rst_q_n = 1'b0;
        #(SETTLE);
        look("reset inside a gate");
        repeat (3) clock(1'b0, 1'b1, 1'b1, 5'd8);
        run(3 * 256, 1'b1, 5'd8);
        run(2 * 256 + 5, 1'b0, 5'd0);

        checking = 0;
        #(PERIOD);
        $display("gated_counter_reset_tb result: unknown outputs %0d checks %0d codes %0d", unknown, checks, codes);
        $finish;
    end

endmodule
