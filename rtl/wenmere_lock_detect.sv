// Lock and loss-of-lock detector
module wenmere_lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              hit,
    input  logic [7:0]        div_gray,
    output logic              lock,
    output logic              loss,
    output logic signed [7:0] window_error
);
    // One good window declares lock, which leaves room in the lock time for a longer start step
    localparam int WINDOW         = 32;
    localparam int VERIFY_WINDOWS = 1;

    logic       hit_sync;
    logic [7:0] gray_sync;
    logic [7:0] div_count;
    logic [7:0] window_start;
    logic [4:0] phase;
    logic       missed;
    logic [2:0] good_windows;
    logic       bad_before;
    logic [1:0] miss_run;
    logic [7:0] error_now;
    logic       count_ok;
    logic       window_ok;

    wenmere_sync hit_synchroniser (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (hit),
        .q     (hit_sync)
    );

    wenmere_sync #(.WIDTH(8)) gray_synchroniser (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (div_gray),
        .q     (gray_sync)
    );

    // Convert the divider count back to binary
    for (genvar i = 0; i < 8; i++) begin : gray_to_binary
        assign div_count[i] = ^gray_sync[7:i];
    end

    // Judge the window that ends on this cycle
    assign error_now = div_count - window_start - 8'(WINDOW);
    assign count_ok  = (error_now == 8'd0) || (error_now == 8'd1) || (error_now == 8'hff);
    assign window_ok = count_ok && !missed && hit_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= '0;
            window_start <= '0;
            missed       <= 1'b0;
            good_windows <= '0;
            bad_before   <= 1'b0;
            miss_run     <= '0;
            lock         <= 1'b0;
            loss         <= 1'b0;
            window_error <= '0;
        end else if (!run) begin
            phase        <= '0;
            window_start <= div_count;
            missed       <= 1'b0;
            good_windows <= '0;
            bad_before   <= 1'b0;
            miss_run     <= '0;
            lock         <= 1'b0;
            loss         <= 1'b0;
        end else begin
            phase <= phase + 1'b1;
            loss  <= 1'b0;

            // Count reference edges missing from the window in a row
            if (hit_sync)
                miss_run <= '0;
            else if (miss_run != 2'd3)
                miss_run <= miss_run + 1'b1;

            if (phase == 5'(WINDOW - 1)) begin
                window_start <= div_count;
                window_error <= error_now;
                missed       <= 1'b0;
                if (!lock) begin
                    good_windows <= window_ok ? good_windows + 1'b1 : 3'd0;
                    if (window_ok && good_windows == 3'(VERIFY_WINDOWS - 1))
                        lock <= 1'b1;
                end else begin
                    bad_before <= !count_ok;
                end
            end else begin
                missed <= missed || !hit_sync;
            end

            // Drop lock on four missing hits or two bad windows in a row
            if (lock && ((!hit_sync && miss_run == 2'd3) ||
                         (phase == 5'(WINDOW - 1) && !count_ok && bad_before))) begin
                lock         <= 1'b0;
                loss         <= 1'b1;
                good_windows <= '0;
                bad_before   <= 1'b0;
            end
        end
    end
endmodule
