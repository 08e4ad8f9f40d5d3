// Divider edge monitor
module wenmere_div_monitor #(
    parameter int WIDTH = 8
) (
    input  logic             div,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);
    logic             rst_div_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    wenmere_reset_sync reset_div (
        .clk        (div),
        .rst_n      (rst_n),
        .rst_sync_n (rst_div_n)
    );

    assign binary_next = binary + 1'b1;

    // Count rising edges in Gray code, so a sample taken mid-change is off by one at most
    always_ff @(posedge div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end
endmodule
