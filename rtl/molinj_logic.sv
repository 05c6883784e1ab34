// molinj control logic

`timescale 1ps/1ps

module molinj_logic #(
  parameter int REFRESH_CYCLES = 50000
) (
  input  logic       refc,
  input  logic       rst_n,
  input  logic [3:0] ratio,
  input  logic       standby,
  input  logic [3:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  input  logic       cfg_write,
  output logic [7:0] cfg_rdata,
  output logic       lock,
  output logic [3:0] band,
  output logic [5:0] fine,
  output logic       fast,
  output logic       low,
  output logic [3:0] str,
  output logic [4:0] dly,
  output logic       go,
  output logic       oe,
  output logic [2:0] div_p,
  input  logic       early,
  input  logic       lag,
  input  logic [4:0] count,
  input  logic       fdiv
);

  logic reset_n;

  logic enable, start_cal, ftl_enable, align_enable, inj_enable, override;
  logic [3:0] strength, override_band;
  logic [5:0] override_fine;
  logic [2:0] table_select;

  logic [4:0] cycles, reading;
  logic meas_busy, meas_done, seq_meas_start, bs_meas_start, bs_meas_long;
  logic [10:0] meas_total;

  logic detect, warm, locked, locking, steady, lost, lock_lost;

  logic bs_abort, bs_start_full, bs_start_fine, bs_active, bs_fast, bs_done, bs_ok, bs_park_oe;
  logic bs_hint_valid, bs_reuse_valid;
  logic [13:0] bs_hint_step_up, bs_hint_step_down;
  logic [3:0] bs_ratio, bs_band_in, bs_band, bs_hint_band;
  logic [5:0] bs_fine;
  logic [13:0] bs_word, bs_step_up, bs_step_down, bs_park_word;
  logic scale_start, scale_done;
  logic [12:0] scale_value, scale_to, scale_from;
  logic [14:0] scale_result;

  logic ftl_run, ftl_load;
  logic [13:0] word, ftl_load_word;
  logic [3:0] gear, ftl_load_gear;
  logic balanced, mixed, crossed;
  logic [5:0] dithered;

  logic align_run, align_load, align_acquire, align_tracking, align_stopped;
  logic [4:0] align_load_dly;
  logic [1:0] align_load_gear;

  logic table_write, table_write_failed, table_write_park_oe;
  logic [2:0] table_write_entry, table_entry, present_entry;
  logic [3:0] table_write_band;
  logic [13:0] table_write_word, table_write_step_up, table_write_step_down;
  logic [4:0] table_write_dly;
  logic entry_failed, entry_park_oe, present_failed;
  logic [3:0] entry_band, present_band, view_band;
  logic [13:0] entry_word, entry_step_up, entry_step_down;
  logic [13:0] present_word, present_step_up, present_step_down, view_word;
  logic [4:0] entry_dly, view_dly;
  logic view_stopped;

  logic standby_request, refresh_due, parked, dozing, sleep, core_clock;
  logic fine_hold;
  logic [5:0] fine_code;
  logic cal_done, cal_failed, ratio_error;
  logic [2:0] state_code;

  // release reset on refc
  reset_sync reset (
    .refc       (refc),
    .rst_n      (rst_n),
    .rst_sync_n (reset_n)
  );

  // stop the core's clock while parked
  // The reset synchroniser, the register port, the standby timer and
  // synchroniser and the table's own gates stay on refc. The gate opens for
  // a wake, a refresh, a register change the sequencer acts on, or a new
  // ratio, so the sequencer sees each of them on the next edge.
  assign sleep = dozing && standby_request && !refresh_due && enable && !start_cal && !override;

  sky130_fd_sc_hd__dlclkp_1 core_gate (
    .CLK  (refc),
    .GATE (!sleep),
    .GCLK (core_clock)
  );

  // registers
  cfg_regs registers (
    .refc            (refc),
    .rst_n           (reset_n),
    .cfg_addr        (cfg_addr),
    .cfg_wdata       (cfg_wdata),
    .cfg_write       (cfg_write),
    .cfg_rdata       (cfg_rdata),
    .lock            (lock),
    .lost            (lock_lost),
    .cal_done        (cal_done),
    .cal_failed      (cal_failed),
    .ratio_error     (ratio_error),
    .state           (state_code),
    .view_band       (view_band),
    .view_word       (view_word),
    .view_dly        (view_dly),
    .view_stopped    (view_stopped),
    .trim            (dly),
    .trim_stopped    (align_stopped),
    .code            (fine),
    .frequency_count (meas_total),
    .enable          (enable),
    .start_cal       (start_cal),
    .ftl_enable      (ftl_enable),
    .align_enable    (align_enable),
    .inj_enable      (inj_enable),
    .strength        (strength),
    .table_select    (table_select),
    .override        (override),
    .override_band   (override_band),
    .override_fine   (override_fine)
  );

  // ring-cycle counts
  freq_count frequency (
    .refc       (core_clock),
    .rst_n      (reset_n),
    .count      (count),
    .start      (bs_meas_start || seq_meas_start),
    .long_count (bs_active ? bs_meas_long : 1'b1),
    .cycles     (cycles),
    .reading    (reading),
    .busy       (meas_busy),
    .done       (meas_done),
    .total      (meas_total)
  );

  lock_detect detector (
    .refc    (core_clock),
    .rst_n   (reset_n),
    .enable  (detect),
    .warm    (warm),
    .ratio   ({1'b1, div_p}),
    .cycles  (reading),
    .locked  (locked),
    .lost    (lost),
    .locking (locking),
    .steady  (steady)
  );

  // band search
  band_search search (
    .refc       (core_clock),
    .rst_n      (reset_n),
    .abort      (bs_abort),
    .start_full (bs_start_full),
    .start_fine (bs_start_fine),
    .hint_valid (bs_hint_valid),
    .hint_band  (bs_hint_band),
    .reuse_valid    (bs_reuse_valid),
    .hint_step_up   (bs_hint_step_up),
    .hint_step_down (bs_hint_step_down),
    .ratio      (bs_ratio),
    .band_in    (bs_band_in),
    .meas_busy  (meas_busy),
    .meas_done  (meas_done),
    .meas_total (meas_total),
    .meas_start (bs_meas_start),
    .meas_long  (bs_meas_long),
    .active     (bs_active),
    .band       (bs_band),
    .fine       (bs_fine),
    .fast       (bs_fast),
    .done       (bs_done),
    .ok         (bs_ok),
    .word       (bs_word),
    .step_up    (bs_step_up),
    .step_down  (bs_step_down),
    .park_word  (bs_park_word),
    .park_oe    (bs_park_oe),
    .scale_start  (scale_start),
    .scale_value  (scale_value),
    .scale_to     (scale_to),
    .scale_from   (scale_from),
    .scale_done   (scale_done),
    .scale_result (scale_result)
  );

  // frequency tracking
  ftl_gear frequency_loop (
    .refc      (core_clock),
    .rst_n     (reset_n),
    .enable    (ftl_run),
    .load      (ftl_load),
    .load_word (ftl_load_word),
    .load_gear (ftl_load_gear),
    .early     (early),
    .slip_slow (detect && cycles < {2'd1, div_p}),
    .slip_fast (detect && cycles > {2'd1, div_p}),
    .word      (word),
    .gear      (gear),
    .balanced  (balanced),
    .mixed     (mixed),
    .crossed   (crossed)
  );

  dsm modulator (
    .refc  (core_clock),
    .rst_n (reset_n),
    .word  (word),
    .fine  (dithered)
  );

  assign fine = fine_hold ? fine_code : dithered;

  // alignment
  // A trim acquisition waits for the FTL's first reversal after its load,
  // because until then lag reads the ring's frequency error and not the
  // alignment's phase, and the trim ran up to ten steps past its target.
  align_gear alignment (
    .refc     (core_clock),
    .rst_n    (reset_n),
    .enable   (align_run),
    .load     (align_load),
    .load_dly (align_load_dly),
    .acquire  (align_acquire),
    .load_gear (align_load_gear),
    .lag      (lag),
    .hold     (!crossed),
    .dly      (dly),
    .tracking (align_tracking),
    .stopped  (align_stopped)
  );

  // stored entries
  cal_table entries (
    .refc              (refc),
    .rst_n             (reset_n),
    .write             (table_write),
    .write_entry       (table_write_entry),
    .write_failed      (table_write_failed),
    .write_park_oe     (table_write_park_oe),
    .write_band        (table_write_band),
    .write_word        (table_write_word),
    .write_dly         (table_write_dly),
    .write_step_up     (table_write_step_up),
    .write_step_down   (table_write_step_down),
    .read_entry        (table_entry),
    .read_failed       (entry_failed),
    .read_park_oe      (entry_park_oe),
    .read_band         (entry_band),
    .read_word         (entry_word),
    .read_dly          (entry_dly),
    .read_step_up      (entry_step_up),
    .read_step_down    (entry_step_down),
    .present_entry     (present_entry),
    .present_failed    (present_failed),
    .present_band      (present_band),
    .present_word      (present_word),
    .present_step_up   (present_step_up),
    .present_step_down (present_step_down),
    .view_entry        (table_select),
    .view_band         (view_band),
    .view_word         (view_word),
    .view_dly          (view_dly),
    .view_stopped      (view_stopped)
  );

  // standby
  standby_ctrl #(.REFRESH_CYCLES(REFRESH_CYCLES)) standby_control (
    .refc        (refc),
    .rst_n       (reset_n),
    .standby     (standby),
    .parked      (parked),
    .request     (standby_request),
    .refresh_due (refresh_due)
  );

  // sequence
  sequencer control (
    .refc                  (core_clock),
    .rst_n                 (reset_n),
    .ratio                 (ratio),
    .standby               (standby_request),
    .refresh_due           (refresh_due),
    .parked                (parked),
    .dozing                (dozing),
    .enable                (enable),
    .start_cal             (start_cal),
    .ftl_enable            (ftl_enable),
    .align_enable          (align_enable),
    .inj_enable            (inj_enable),
    .strength              (strength),
    .override              (override),
    .override_band         (override_band),
    .override_fine         (override_fine),
    .locked                (locked),
    .locking               (locking),
    .steady                (steady),
    .lost                  (lost),
    .detect                (detect),
    .warm                  (warm),
    .bs_abort              (bs_abort),
    .bs_start_full         (bs_start_full),
    .bs_start_fine         (bs_start_fine),
    .bs_ratio              (bs_ratio),
    .bs_band_in            (bs_band_in),
    .bs_hint_valid         (bs_hint_valid),
    .bs_hint_band          (bs_hint_band),
    .bs_reuse_valid        (bs_reuse_valid),
    .bs_hint_step_up       (bs_hint_step_up),
    .bs_hint_step_down     (bs_hint_step_down),
    .scale_start           (scale_start),
    .scale_value           (scale_value),
    .scale_to              (scale_to),
    .scale_from            (scale_from),
    .scale_done            (scale_done),
    .scale_result          (scale_result),
    .bs_active             (bs_active),
    .bs_band               (bs_band),
    .bs_fine               (bs_fine),
    .bs_fast               (bs_fast),
    .bs_done               (bs_done),
    .bs_ok                 (bs_ok),
    .bs_word               (bs_word),
    .bs_step_up            (bs_step_up),
    .bs_step_down          (bs_step_down),
    .bs_park_word          (bs_park_word),
    .bs_park_oe            (bs_park_oe),
    .meas_start            (seq_meas_start),
    .meas_busy             (meas_busy),
    .word                  (word),
    .gear                  (gear),
    .balanced              (balanced),
    .mixed                 (mixed),
    .ftl_run               (ftl_run),
    .ftl_load              (ftl_load),
    .ftl_load_word         (ftl_load_word),
    .ftl_load_gear         (ftl_load_gear),
    .dly                   (dly),
    .align_tracking        (align_tracking),
    .align_stopped         (align_stopped),
    .align_run             (align_run),
    .align_load            (align_load),
    .align_load_dly        (align_load_dly),
    .align_acquire         (align_acquire),
    .align_load_gear       (align_load_gear),
    .table_write           (table_write),
    .table_write_entry     (table_write_entry),
    .table_write_failed    (table_write_failed),
    .table_write_park_oe   (table_write_park_oe),
    .table_write_band      (table_write_band),
    .table_write_word      (table_write_word),
    .table_write_dly       (table_write_dly),
    .table_write_step_up   (table_write_step_up),
    .table_write_step_down (table_write_step_down),
    .table_entry           (table_entry),
    .entry_failed          (entry_failed),
    .entry_park_oe         (entry_park_oe),
    .entry_band            (entry_band),
    .entry_word            (entry_word),
    .entry_dly             (entry_dly),
    .entry_step_up         (entry_step_up),
    .entry_step_down       (entry_step_down),
    .present_failed        (present_failed),
    .present_word          (present_word),
    .present_band          (present_band),
    .present_step_up       (present_step_up),
    .present_step_down     (present_step_down),
    .present_entry         (present_entry),
    .band                  (band),
    .fine_hold             (fine_hold),
    .fine_code             (fine_code),
    .fast                  (fast),
    .low                   (low),
    .str                   (str),
    .go                    (go),
    .oe                    (oe),
    .div_p                 (div_p),
    .lock                  (lock),
    .lock_lost             (lock_lost),
    .cal_done              (cal_done),
    .cal_failed            (cal_failed),
    .ratio_error           (ratio_error),
    .state_code            (state_code)
  );

endmodule
