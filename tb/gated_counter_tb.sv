// Gated counter testbench against the model's counts
`timescale 1ns / 1ps

module gated_counter_tb;

    localparam real PERIOD = 2000.0;
    // Drive dis, rng and rst_q_n 1 ns after the rising edge, as the converter's flip-flops change them.
    // A counter that captured them on the rising edge would then take each a clock late. Outputs are
    // read 1 ns ahead of the next rising edge, where a register of the user takes them.
    localparam real DRIVE_DELAY = 1.0;
    localparam real READ_AHEAD = 1.0;
    localparam int MAX_CLOCKS = 1 << 18;
    localparam int MAX_CODE = 1 << 16;
    localparam int SHOWN = 20;

    logic        clk = 1'b0;
    logic        rst_q_n, dis, rng;
    logic [4:0]  k;
    logic [16:0] code;
    logic        code_rng, valid, overload;

    gated_counter dut (
        .clk(clk), .rst_q_n(rst_q_n), .dis(dis), .rng(rng), .k(k),
        .code(code), .code_rng(code_rng), .valid(valid), .overload(overload)
    );

    always #(PERIOD / 2) clk = ~clk;

    // hold the case arrays, clock by clock
    bit         reset_n_at [MAX_CLOCKS];
    bit         dis_at [MAX_CLOCKS];
    bit         rng_at [MAX_CLOCKS];
    bit [4:0]   k_at [MAX_CLOCKS];
    bit         due_at [MAX_CLOCKS];
    int         code_at [MAX_CLOCKS];
    bit         code_rng_at [MAX_CLOCKS];
    bit         overload_at [MAX_CLOCKS];
    int         line_at [MAX_CLOCKS];
    int         clocks = 0;
    int         codes = 0;
    int         failures = 0;
    string      path;

    task automatic refuse(input int number, input string reason);
        $display("gated_counter_tb error: %s line %0d: %s", path, number, reason);
        $fatal(1, "case file refused");
    endtask

    function automatic bit flag_ok(input integer value);
        return !$isunknown(value) && (value == 0 || value == 1);
    endfunction

    task automatic read_case();
        integer file, fields, first, second, third, fourth, number;
        string line, word, bits, extra;
        bit after_clocks;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("gated_counter_tb error: cannot open %s", path);
            $fatal(1, "no case file");
        end
        number = 0;
        after_clocks = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            word = "";
            if ($sscanf(line, "%s", word) != 1 || word.len() == 0 || word.substr(0, 0) == "#")
                continue;

            // read clocks RST_Q_N RNG K DIS
            if (word == "clocks") begin
                first = 'x; second = 'x; third = 'x; bits = ""; extra = "";
                fields = $sscanf(line, "%s %d %d %d %s %s", word, first, second, third, bits, extra);
                if (fields != 5 || !flag_ok(first) || !flag_ok(second) || $isunknown(third)
                        || third < 0 || third > 31)
                    refuse(number, "a clocks line holds RST_Q_N RNG K DIS");
                for (int index = 0; index < bits.len(); index++) begin
                    if (clocks == MAX_CLOCKS) refuse(number, "more clocks than the bench holds");
                    if (bits[index] != "0" && bits[index] != "1") refuse(number, "DIS may hold only 0 and 1");
                    reset_n_at[clocks] = first[0];
                    rng_at[clocks] = second[0];
                    k_at[clocks] = third[4:0];
                    dis_at[clocks] = (bits[index] == "1");
                    line_at[clocks] = number;
                    clocks++;
                end
                after_clocks = 1;
            end

            // read code CODE CODE_RNG OVERLOAD, due at the end of the last clock read
            else if (word == "code") begin
                first = 'x; second = 'x; third = 'x; extra = "";
                fields = $sscanf(line, "%s %d %d %d %s", word, first, second, third, extra);
                if (!after_clocks) refuse(number, "a code line must follow a clocks line");
                if (fields != 4 || $isunknown(first) || first < 0 || first > MAX_CODE
                        || !flag_ok(second) || !flag_ok(third))
                    refuse(number, "a code line holds CODE CODE_RNG OVERLOAD");
                due_at[clocks - 1] = 1;
                code_at[clocks - 1] = first;
                code_rng_at[clocks - 1] = second[0];
                overload_at[clocks - 1] = third[0];
                codes++;
                after_clocks = 0;
            end
            else refuse(number, {"unknown keyword ", word});
        end
        $fclose(file);
        if (clocks == 0) refuse(number, "no clocks");
        if (reset_n_at[0]) refuse(line_at[0], "the first clock must hold rst_q_n low");
    endtask

    task automatic fail(input int clock, input string what);
        failures++;
        if (failures <= SHOWN)
            $display("gated_counter_tb fail: clock %0d (line %0d): %s", clock, line_at[clock], what);
        else if (failures == SHOWN + 1)
            $display("gated_counter_tb fail: further failures counted, not shown");
    endtask

    // compare the outputs at the end of one clock
    task automatic check(input int clock);
        if (due_at[clock]) begin
            if (valid !== 1'b1)
                fail(clock, $sformatf("valid is %b where code %0d is due", valid, code_at[clock]));
            else begin
                if (code !== 17'(code_at[clock]))
                    fail(clock, $sformatf("code %0d, expected %0d", code, code_at[clock]));
                if (code_rng !== code_rng_at[clock])
                    fail(clock, $sformatf("code_rng %b, expected %b", code_rng, code_rng_at[clock]));
                if (overload !== overload_at[clock])
                    fail(clock, $sformatf("overload %b, expected %b with code %0d", overload, overload_at[clock], code_at[clock]));
            end
        end
        else if (valid !== 1'b0)
            fail(clock, $sformatf("valid is %b where no code is due", valid));
    endtask

    initial begin
        if (!$value$plusargs("case=%s", path)) begin
            $display("gated_counter_tb error: no case file, give +case=PATH");
            $fatal(1, "no case file");
        end
        read_case();
        $display("gated_counter_tb: %s, %0d clocks, %0d codes", path, clocks, codes);

        // drive each clock after its rising edge, read the outputs before the next
        for (int clock = 0; clock < clocks; clock++) begin
            @(posedge clk);
            #(DRIVE_DELAY);
            rst_q_n = reset_n_at[clock];
            dis = dis_at[clock];
            rng = rng_at[clock];
            k = k_at[clock];
            #(PERIOD - DRIVE_DELAY - READ_AHEAD);
            check(clock);
        end

        $display("gated_counter_tb result: failures %0d codes %0d clocks %0d", failures, codes, clocks);
        $finish;
    end

endmodule
