module gray_counter (
    input  logic       div,
    input  logic       reset_n,
    output logic [9:0] gray
);

    logic [9:0] binary;

    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary + 10'd1;
            gray <= (binary + 10'd1) ^ ((binary + 10'd1) >> 1);
        end
    end

endmodule
