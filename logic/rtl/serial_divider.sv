// ==============================================================================
// serial_divider.sv  Restoring divider, one quotient bit a cycle
// ==============================================================================

`timescale 1ns/1ps

module serial_divider #(
    parameter int NUMERATOR   = 20,
    parameter int DENOMINATOR = 12
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [NUMERATOR-1:0]   numerator,
    input  logic [DENOMINATOR-1:0] denominator,
    output logic                   done,
    output logic [NUMERATOR-1:0]   quotient
);

    localparam int BIT_WIDTH = $clog2(NUMERATOR);

    logic                   running;
    logic [BIT_WIDTH-1:0]   position;
    logic [NUMERATOR-1:0]   dividend;
    logic [DENOMINATOR-1:0] divisor;
    logic [DENOMINATOR-1:0] remainder;
    logic [DENOMINATOR:0]   shifted;
    logic                   fits;

    assign shifted = {remainder, dividend[position]};
    assign fits    = shifted >= {1'b0, divisor};

    // A zero divisor gives all ones, which the caller treats as out of range.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            position  <= '0;
            dividend  <= '0;
            divisor   <= '0;
            remainder <= '0;
            quotient  <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                running   <= 1'b1;
                position  <= BIT_WIDTH'(NUMERATOR - 1);
                dividend  <= numerator;
                divisor   <= denominator;
                remainder <= '0;
                quotient  <= '0;
            end else if (running) begin
                remainder          <= DENOMINATOR'(fits ? shifted - {1'b0, divisor} : shifted);
                quotient[position] <= fits;
                if (position == '0) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                end else begin
                    position <= position - 1'b1;
                end
            end
        end
    end

endmodule
