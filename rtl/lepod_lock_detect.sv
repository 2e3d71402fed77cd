// Count difference detector

module lepod_lock_detect (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        restart,
    input  logic        edge_seen,
    output logic        trip,
    output logic [15:0] held
);

    logic              armed;
    logic [4:0]        first_wait;
    logic signed [4:0] difference;
    logic signed [4:0] next_difference;

    // Add one a cycle and take four an edge
    assign next_difference = edge_seen ? difference - 5'sd3 : difference + 5'sd1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            armed      <= 1'b0;
            first_wait <= '0;
            difference <= '0;
            held       <= '0;
            trip       <= 1'b0;
        end else begin
            trip <= 1'b0;
            if (restart) begin
                armed      <= 1'b0;
                first_wait <= '0;
                held       <= '0;
            end else if (!armed) begin
                held <= '0;
                if (edge_seen) begin
                    armed      <= 1'b1;
                    difference <= '0;
                end else if (first_wait == 5'd16) begin
                    trip       <= 1'b1;
                    first_wait <= '0;
                end else begin
                    first_wait <= first_wait + 5'd1;
                end
            end else begin
                // Judge at each edge, and trip on a missing edge once the difference reaches 6
                if ((edge_seen && (next_difference >= 5'sd2 || next_difference <= -5'sd2))
                        || (!edge_seen && next_difference >= 5'sd6)) begin
                    trip       <= 1'b1;
                    armed      <= 1'b0;
                    first_wait <= '0;
                    held       <= '0;
                end else begin
                    difference <= next_difference;
                    if (held != 16'hffff)
                        held <= held + 16'd1;
                end
            end
        end

endmodule
