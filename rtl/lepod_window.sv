// Period window

module lepod_window (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic [7:0]  lag,
    input  logic [4:0]  pairs,
    input  logic        edge_seen,
    input  logic        edge_early,
    output logic        done,
    output logic        timeout,
    output logic [15:0] sum
);

    localparam logic [5:0] FIRST_LIMIT = 6'd32;

    typedef enum logic [1:0] {IDLE, FIRST, RUN} phase_t;

    phase_t      phase;
    logic [5:0]  first_wait;
    logic [12:0] ticks;
    logic [7:0]  index;
    logic [12:0] limit;
    logic [12:0] stamp;
    logic [7:0]  last;

    // Time-out at twice the nominal window, in half cycles
    assign limit = 13'({9'(lag) + 9'(pairs), 4'b0000});
    assign stamp = edge_early ? ticks - 13'd1 : ticks;
    assign last  = lag + 8'(pairs) - 8'd1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase      <= IDLE;
            first_wait <= '0;
            ticks      <= '0;
            index      <= '0;
            sum        <= '0;
            done       <= 1'b0;
            timeout    <= 1'b0;
        end else begin
            done    <= 1'b0;
            timeout <= 1'b0;
            case (phase)
                IDLE:
                    if (start) begin
                        phase      <= FIRST;
                        first_wait <= '0;
                    end

                // Wait for the first edge, which opens the window
                FIRST:
                    if (edge_seen) begin
                        phase <= RUN;
                        ticks <= 13'd2;
                        index <= 8'd1;
                        sum   <= edge_early ? 16'd1 : 16'd0;
                    end else if (first_wait == FIRST_LIMIT) begin
                        phase   <= IDLE;
                        timeout <= 1'b1;
                    end else begin
                        first_wait <= first_wait + 6'd1;
                    end

                // Subtract the first stamps and add the late ones
                RUN: begin
                    ticks <= ticks + 13'd2;
                    if (edge_seen) begin
                        index <= index + 8'd1;
                        if (index < 8'(pairs))
                            sum <= sum - 16'(stamp);
                        else if (index >= lag)
                            sum <= sum + 16'(stamp);
                        if (index == last) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                        end
                    end else if (ticks >= limit) begin
                        phase   <= IDLE;
                        timeout <= 1'b1;
                    end
                end

                default: phase <= IDLE;
            endcase
        end

endmodule
