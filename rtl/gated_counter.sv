// Gated counter
//
// dis, rng and rst_q_n change just after the rising edge of clk, so every register here runs on
// the falling edge, half a period later. k is a static setting whose bits are taken without a
// synchroniser at the first clock of each gate: change it only while rst_q_n is low.
module gated_counter #(
    parameter int K_MIN = 8,
    parameter int K_MAX = 16
) (
    input  logic        clk,       // conversion clock of the converter
    input  logic        rst_q_n,   // the converter's reset, re-timed to clk; low clears the counter
    input  logic        dis,       // high for each clock that discharged integ
    input  logic        rng,       // the converter's range, re-timed to clk: 0 low, 1 high
    input  logic [4:0]  k,         // gate length 2^k clocks, 8 to 16
    output logic [16:0] code,      // clocks with dis high in the last gate, 0 to 2^k
    output logic        code_rng,  // the range that code was counted in
    output logic        valid,     // high for one clock when code is new
    output logic        overload   // every clock of the gate discharged
);

    logic [15:0] position;   // clocks of the gate counted so far, less one
    logic [16:0] count;      // clocks with dis high in the gate so far
    logic [4:0]  gate_k;     // k of the gate in progress
    logic        gate_rng;   // range of the gate in progress
    logic        withhold;   // the gate in progress gives no valid code
    logic        all_dis;    // every clock of the gate so far discharged

    // hold k inside 8 to 16
    logic [4:0] k_held;
    always_comb begin
        if (k < 5'(K_MIN))      k_held = 5'(K_MIN);
        else if (k > 5'(K_MAX)) k_held = 5'(K_MAX);
        else                    k_held = k;
    end

    // mark the last clock of the gate, where position = 2^gate_k - 1
    logic [16:0] gate_end;
    assign gate_end = (17'd1 << gate_k) - 17'd1;
    logic last;
    assign last = ({1'b0, position} == gate_end);

    always_ff @(negedge clk or negedge rst_q_n) begin
        if (!rst_q_n) begin
            position <= '0;
            count    <= '0;
            gate_k   <= 5'(K_MIN);
            gate_rng <= 1'b0;
            withhold <= 1'b1;
            all_dis  <= 1'b1;
            code     <= '0;
            code_rng <= 1'b0;
            valid    <= 1'b0;
            overload <= 1'b0;
        end else if (rng != gate_rng) begin
            // restart on a range change: start a new gate in the new range and withhold it; this
            // clock belongs to the new range and is its first
            position <= 16'd1;
            count    <= 17'(dis);
            gate_k   <= k_held;
            gate_rng <= rng;
            withhold <= 1'b1;
            all_dis  <= dis;
            valid    <= 1'b0;
        end else if (last) begin
            // end the gate: present its code, then start the next gate with the next clock
            code     <= count + 17'(dis);
            code_rng <= gate_rng;
            valid    <= !withhold;
            overload <= !withhold && all_dis && dis;
            position <= '0;
            count    <= '0;
            withhold <= 1'b0;
            all_dis  <= 1'b1;
        end else begin
            // take k at the first clock of a gate
            if (position == '0) gate_k <= k_held;
            position <= position + 16'd1;
            count    <= count + 17'(dis);
            all_dis  <= all_dis && dis;
            valid    <= 1'b0;
        end
    end

endmodule
