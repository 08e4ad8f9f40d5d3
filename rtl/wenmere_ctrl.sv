// Clock multiplier control logic
module wenmere_ctrl #(
    parameter int START_CYCLES = 256
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div4,
    input  logic        div,
    input  logic        hit,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        en,
    output logic [1:0]  nsel,
    output logic [3:0]  band,
    output logic [3:0]  gain,
    output logic        cal,
    output logic [1:0]  calsel,
    output logic        settle,
    output logic        dccen,
    output logic        lock
);
    logic        rst_ref_n;
    logic        relock_enable;
    logic        start;
    logic [1:0]  nsel_register;
    logic        band_override_enable;
    logic [3:0]  band_override;
    logic        gain_override_enable;
    logic [3:0]  gain_override;
    logic [9:0]  target_below;
    logic [9:0]  target_above;
    logic        count_request;
    logic        count_acknowledge_raw;
    logic        count_acknowledge;
    logic [12:0] count_value;
    logic [7:0]  div_gray;
    logic        lock_run;
    logic        loss;
    logic [7:0]  window_error;
    logic        busy;
    logic        done;
    logic        failed;
    logic [2:0]  reason;
    logic        lock_timeout;
    logic        lock_above;
    logic [12:0] search_count;
    logic [12:0] low_count;
    logic [12:0] high_count;

    wenmere_reset_sync reset_ref (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_ref_n)
    );

    wenmere_registers registers (
        .clk                  (ref_clk),
        .rst_n                (rst_ref_n),
        .reg_write            (reg_write),
        .reg_addr             (reg_addr),
        .reg_wdata            (reg_wdata),
        .reg_rdata            (reg_rdata),
        .enable               (en),
        .relock_enable        (relock_enable),
        .dcc_enable           (dccen),
        .start                (start),
        .nsel                 (nsel_register),
        .band_override_enable (band_override_enable),
        .band_override        (band_override),
        .gain_override_enable (gain_override_enable),
        .gain_override        (gain_override),
        .target_below         (target_below),
        .target_above         (target_above),
        .lock                 (lock),
        .loss                 (loss),
        .busy                 (busy),
        .done                 (done),
        .failed               (failed),
        .reason               (reason),
        .lock_timeout         (lock_timeout),
        .lock_above           (lock_above),
        .band                 (band),
        .gain                 (gain),
        .nsel_active          (nsel),
        .search_count         (search_count),
        .low_count            (low_count),
        .high_count           (high_count),
        .window_error         (window_error)
    );

    wenmere_sequencer #(
        .START_CYCLES (START_CYCLES)
    ) sequencer (
        .clk                  (ref_clk),
        .rst_n                (rst_ref_n),
        .enable               (en),
        .start                (start),
        .relock_enable        (relock_enable),
        .nsel_in              (nsel_register),
        .target_below_in      (target_below),
        .target_above_in      (target_above),
        .band_override_enable_in (band_override_enable),
        .band_override_in        (band_override),
        .gain_override_enable_in (gain_override_enable),
        .gain_override_in        (gain_override),
        .count_request        (count_request),
        .count_acknowledge    (count_acknowledge),
        .count_value          (count_value),
        .lock_run             (lock_run),
        .lock                 (lock),
        .loss                 (loss),
        .nsel                 (nsel),
        .band                 (band),
        .gain                 (gain),
        .cal                  (cal),
        .calsel               (calsel),
        .settle               (settle),
        .busy                 (busy),
        .done                 (done),
        .failed               (failed),
        .reason               (reason),
        .lock_timeout         (lock_timeout),
        .lock_above           (lock_above),
        .search_count         (search_count),
        .low_count            (low_count),
        .high_count           (high_count)
    );

    // Count div4 in its own domain, cleared through the start step
    wenmere_div4_counter div4_counter (
        .div4        (div4),
        .rst_n       (rst_n),
        .clear       (settle),
        .request     (count_request),
        .acknowledge (count_acknowledge_raw),
        .count       (count_value)
    );

    wenmere_sync acknowledge_synchroniser (
        .clk   (ref_clk),
        .rst_n (rst_ref_n),
        .d     (count_acknowledge_raw),
        .q     (count_acknowledge)
    );

    // Count div in its own domain for the lock detector
    wenmere_div_monitor div_monitor (
        .div   (div),
        .rst_n (rst_n),
        .gray  (div_gray)
    );

    wenmere_lock_detect lock_detect (
        .clk          (ref_clk),
        .rst_n        (rst_ref_n),
        .run          (lock_run),
        .hit          (hit),
        .div_gray     (div_gray),
        .lock         (lock),
        .loss         (loss),
        .window_error (window_error)
    );
endmodule
