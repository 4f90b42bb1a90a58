module divided_count (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [9:0] gray,
    output logic [9:0] step
);

    logic [9:0] binary;
    logic [9:0] previous;

    // gray to binary, each bit the parity of the bits above it
    function automatic logic [9:0] gray_to_binary(input logic [9:0] code);
        for (int bit_index = 0; bit_index < 10; bit_index++)
            gray_to_binary[bit_index] = ^(code >> bit_index);
    endfunction

    assign binary = gray_to_binary(gray);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            previous <= '0;
            step <= '0;
        end else begin
            previous <= binary;
            step <= binary - previous;
        end
    end

endmodule
