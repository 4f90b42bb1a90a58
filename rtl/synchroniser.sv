// Both flops take the falling reference edge, half a period away from the
// divided edge in lock, so the per-cycle count reads exactly 1 there.
module synchroniser #(
    parameter int WIDTH = 10
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] data_in,
    output logic [WIDTH-1:0] data_out
);

    logic [WIDTH-1:0] first;

    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            first <= '0;
            data_out <= '0;
        end else begin
            first <= data_in;
            data_out <= first;
        end
    end

endmodule
