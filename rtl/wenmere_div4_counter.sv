// Divide-by-4 edge counter
module wenmere_div4_counter #(
    parameter int WIDTH = 12
) (
    input  logic           div4,
    input  logic           rst_n,
    input  logic           clear,
    input  logic           request,
    output logic           acknowledge,
    output logic [WIDTH:0] count
);
    logic             rst_div4_n;
    logic             request_meta;
    logic             request_sync;
    logic             request_meta_fall;
    logic             request_sync_fall;
    logic             running_rise;
    logic             running_fall;
    logic [WIDTH-1:0] count_rise;
    logic [WIDTH-1:0] count_fall;

    // Hold the domain in reset while clear is high
    // div4 may be stopped, so only an asynchronous reset can clear a window that it cut short.
    wenmere_reset_sync reset_div4 (
        .clk        (div4),
        .rst_n      (rst_n && !clear),
        .rst_sync_n (rst_div4_n)
    );

    // Bring the request into the div4 domain
    always_ff @(posedge div4 or negedge rst_div4_n) begin
        if (!rst_div4_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
        end else begin
            request_meta <= request;
            request_sync <= request_meta;
        end
    end

    // Count rising edges while the request is up, restart from one when it rises
    always_ff @(posedge div4 or negedge rst_div4_n) begin
        if (!rst_div4_n) begin
            running_rise <= 1'b0;
            count_rise   <= '0;
        end else begin
            running_rise <= request_sync;
            if (request_sync)
                count_rise <= running_rise ? count_rise + 1'b1 : {{(WIDTH-1){1'b0}}, 1'b1};
        end
    end

    // Bring the request in on the falling edge as well
    // Each edge takes the window from its own synchroniser, so the falling edges are counted over
    // the same reference window as the rising ones and the sum resolves half a div4 period. A window
    // derived from the rising side always counts as many falling edges as rising ones, which leaves
    // every count even. Each counter's enable still has a whole div4 period.
    always_ff @(negedge div4 or negedge rst_div4_n) begin
        if (!rst_div4_n) begin
            request_meta_fall <= 1'b0;
            request_sync_fall <= 1'b0;
        end else begin
            request_meta_fall <= request;
            request_sync_fall <= request_meta_fall;
        end
    end

    // Count falling edges while the request is up, restart from one when it rises
    always_ff @(negedge div4 or negedge rst_div4_n) begin
        if (!rst_div4_n) begin
            running_fall <= 1'b0;
            count_fall   <= '0;
        end else begin
            running_fall <= request_sync_fall;
            if (request_sync_fall)
                count_fall <= running_fall ? count_fall + 1'b1 : {{(WIDTH-1){1'b0}}, 1'b1};
        end
    end

    // Hand back the running state
    // The reference side reads count only after acknowledge has fallen, when both halves hold still.
    // Either half may stop last, so acknowledge stays up until both have.
    assign acknowledge = running_rise || running_fall;
    assign count       = count_rise + count_fall;
endmodule
