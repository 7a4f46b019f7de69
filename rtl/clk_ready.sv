`timescale 1ns / 1ps

module clk_ready #(
    parameter int unsigned COUNT = 8192
) (
    input  logic clk_sq,
    input  logic rst_n,
    output logic ready
);

    localparam int unsigned WIDTH = $clog2(COUNT + 1);

    logic [WIDTH-1:0] edges;
    logic             reached;

    assign reached = (edges == WIDTH'(COUNT));

    // rising edges of the squared clock, held once COUNT is reached
    always_ff @(posedge clk_sq or negedge rst_n) begin
        if (!rst_n) begin
            edges <= '0;
        end else if (!reached) begin
            edges <= edges + 1'b1;
        end
    end

    // released on a falling edge, so the clock gate never cuts a high phase
    always_ff @(negedge clk_sq or negedge rst_n) begin
        if (!rst_n) begin
            ready <= 1'b0;
        end else if (reached) begin
            ready <= 1'b1;
        end
    end

endmodule
