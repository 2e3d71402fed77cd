// cnt edge sampler

module lepod_cnt_sampler (
    input  logic clk,
    input  logic reset_n,
    input  logic cnt,
    output logic edge_seen,
    output logic edge_early
);

    logic fall_1, fall_2, fall_3, fall_4;
    logic rise_1, rise_2, rise_3, rise_4;

    // Sample cnt on the falling edge as well, so an edge is placed within half a cycle
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) fall_1 <= 1'b0;
        else          fall_1 <= cnt;

    // Resolve both samples through two flops each, and line the falling sample up between
    // two rising ones
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            fall_2 <= 1'b0;
            fall_3 <= 1'b0;
            fall_4 <= 1'b0;
            rise_1 <= 1'b0;
            rise_2 <= 1'b0;
            rise_3 <= 1'b0;
            rise_4 <= 1'b0;
        end else begin
            fall_2 <= fall_1;
            fall_3 <= fall_2;
            fall_4 <= fall_3;
            rise_1 <= cnt;
            rise_2 <= rise_1;
            rise_3 <= rise_2;
            rise_4 <= rise_3;
        end

    // Find a rising edge and the half cycle it fell in
    assign edge_early = !rise_4 && fall_4;
    assign edge_seen  = !rise_4 && rise_3;

endmodule
