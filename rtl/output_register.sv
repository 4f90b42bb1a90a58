// Codes into the analog blocks change on the falling reference edge, while
// the detector is idle.
module output_register (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       enable_next,
    input  logic       clear_next,
    input  logic       through_next,
    input  logic       boost_next,
    input  logic       hold_next,
    input  logic [1:0] tune_select_next,
    input  logic [3:0] band_next,
    input  logic [2:0] divider_next,
    input  logic [6:0] pump_next,
    output logic       enable,
    output logic       clear,
    output logic       through,
    output logic       boost,
    output logic       hold,
    output logic [1:0] tune_select,
    output logic [3:0] band,
    output logic [2:0] divider,
    output logic [6:0] pump
);

    // reset state is the reset step's, with the bias off
    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            enable <= 1'b0;
            clear <= 1'b1;
            through <= 1'b1;
            boost <= 1'b0;
            hold <= 1'b1;
            tune_select <= 2'b10;
            band <= '0;
            divider <= 3'd2;
            pump <= 7'd1;
        end else begin
            enable <= enable_next;
            clear <= clear_next;
            through <= through_next;
            boost <= boost_next;
            hold <= hold_next;
            tune_select <= tune_select_next;
            band <= band_next;
            divider <= divider_next;
            pump <= pump_next;
        end
    end

endmodule
