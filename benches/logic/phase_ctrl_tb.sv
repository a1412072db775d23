// Self-checking bench of phase_ctrl

`timescale 1ns / 1ps

module phase_ctrl_tb;

  localparam int PERIOD = 10;
  localparam int DRIVE_DELAY = 2;
  localparam int RANDOM_CYCLES = 4000;
  localparam int WATCHDOG_CYCLES = 10000;
  localparam int MAX_REPORTS = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic [3:0] phase = 4'd0;
  logic tx_mode = 1'b0;
  logic update = 1'b0;
  logic tx, inv_i, inv_q;
  logic [3:0] code_i, code_q;

  logic [9:0] vectors [0:31];
  logic expected_tx;
  logic [9:0] expected_entry;
  bit covered [0:31];

  bit reset_seen = 1'b0;
  bit edge_strobed = 1'b0;
  time edge_time = 0;
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int reports = 0;
  integer seed = 20261221;
  string section = "start";

  phase_ctrl dut (
      .clk(clk), .rst_n(rst_n), .phase(phase), .tx_mode(tx_mode), .update(update),
      .tx(tx), .inv_i(inv_i), .inv_q(inv_q), .code_i(code_i), .code_q(code_q)
  );

  always #(PERIOD / 2) clk = ~clk;

  // model the outputs from the table vectors
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      expected_tx <= 1'b0;
      expected_entry <= 10'd0;
    end else if (update) begin
      expected_tx <= tx_mode;
      expected_entry <= vectors[{tx_mode, phase}];
      covered[{tx_mode, phase}] <= 1'b1;
    end
  end

  // note each edge and whether it may move the outputs
  always @(posedge clk) begin
    edge_time = $time;
    edge_strobed = (update === 1'b1) && (rst_n === 1'b1);
  end

  always @(negedge rst_n) reset_seen = 1'b1;

  function automatic string outputs_text();
    return $sformatf("tx=%b inv_i=%b inv_q=%b code_i=%0d code_q=%0d", tx, inv_i, inv_q, code_i, code_q);
  endfunction

  function automatic string expected_text();
    return $sformatf("tx=%b inv_i=%b inv_q=%b code_i=%0d code_q=%0d", expected_tx, expected_entry[9],
                     expected_entry[8], expected_entry[7:4], expected_entry[3:0]);
  endfunction

  task automatic fail(input string message);
    failures++;
    if (reports < MAX_REPORTS) $display("FAIL %0t [%s] %s", $time, section, message);
    else if (reports == MAX_REPORTS) $display("further failures are counted, not listed");
    reports++;
  endtask

  // compare every output with the model, and count the unknown ones
  task automatic check(input string where);
    int unknown;
    if (!reset_seen) return;
    checks++;
    unknown = int'($isunknown(tx)) + int'($isunknown(inv_i)) + int'($isunknown(inv_q)) +
              int'($isunknown(code_i)) + int'($isunknown(code_q));
    unknown_outputs += unknown;
    if ({tx, inv_i, inv_q, code_i, code_q} !== {expected_tx, expected_entry})
      fail($sformatf("%s: %s, expected %s", where, outputs_text(), expected_text()));
  endtask

  // flag any output change away from a strobed edge or an asserted reset
  always @(tx, inv_i, inv_q, code_i, code_q) begin
    if (reset_seen && rst_n !== 1'b0 && !(edge_strobed && $time == edge_time))
      fail($sformatf("outputs changed off the strobe to %s", outputs_text()));
  end

  // sample just after each edge and just before the next
  always @(posedge clk) begin
    #1 check("after the edge");
    #(PERIOD - 2) check("before the next edge");
  end

  // drive the inputs a little after an edge
  task automatic cycle(input logic [3:0] state, input logic transmit, input logic strobe);
    @(posedge clk);
    #(DRIVE_DELAY);
    phase = state;
    tx_mode = transmit;
    update = strobe;
  endtask

  // assert or release reset halfway between edges
  task automatic set_reset(input logic level);
    @(negedge clk);
    #1 rst_n = level;
    #1 check(level ? "after the release" : "after the reset");
  endtask

  task automatic begin_section(input string name);
    section = name;
    $display("section %s at %0t", name, $time);
  endtask

  initial begin
    string path;
    int missing;

    $timeformat(-9, 0, " ns", 0);
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE given");
    $readmemh(path, vectors);
    missing = 0;
    foreach (vectors[index]) if ($isunknown(vectors[index])) missing++;
    if (missing != 0) $fatal(1, "%s leaves %0d of 32 entries unread", path, missing);
    $display("read 32 entries from %s", path);

    // hold update high through power-on reset
    begin_section("power-on reset");
    #1 rst_n = 1'b0;
    #1 check("after the reset");
    repeat (3) cycle(4'd5, 1'b1, 1'b1);

    // release with update high, then latch on the first edge after release
    begin_section("release with update high");
    cycle(4'd6, 1'b1, 1'b1);
    set_reset(1'b1);
    cycle(4'd6, 1'b1, 1'b0);
    cycle(4'd9, 1'b0, 1'b0);

    // release with update low, then strobe in the first cycle after release
    begin_section("update just after release");
    set_reset(1'b0);
    cycle(4'd3, 1'b1, 1'b0);
    set_reset(1'b1);
    cycle(4'd3, 1'b1, 1'b1);
    cycle(4'd12, 1'b0, 1'b1);
    cycle(4'd12, 1'b0, 1'b0);

    // strobe every state of each direction once, changing the inputs around it
    begin_section("every state, one strobe each");
    for (int direction = 0; direction < 2; direction++)
      for (int state = 0; state < 16; state++) begin
        cycle(4'(state), 1'(direction), 1'b0);
        cycle(4'(state), 1'(direction), 1'b1);
        cycle(4'(15 - state), 1'(!direction), 1'b0);
        cycle(4'(15 - state), 1'(!direction), 1'b0);
      end

    // hold update high while the state and direction move every cycle
    begin_section("back-to-back updates");
    for (int step = 0; step < 64; step++) cycle(4'(step * 7), 1'(step), 1'b1);
    for (int step = 0; step < 32; step++) cycle(4'(step), 1'(step / 16), 1'b1);
    cycle(4'd0, 1'b0, 1'b0);

    // move the inputs with update low
    begin_section("no strobe");
    for (int step = 0; step < 32; step++) cycle(4'(step * 5 + 1), 1'(step / 3), 1'b0);

    // drive an unknown state and direction with update low, which must not reach the outputs
    begin_section("unknown inputs without strobe");
    cycle(4'd2, 1'b1, 1'b1);
    cycle(4'bxxxx, 1'bx, 1'b0);
    cycle(4'bxxxx, 1'bx, 1'b0);
    cycle(4'd11, 1'b0, 1'b0);

    // reset in mid-run with update high, then strobe again after release
    begin_section("update during reset");
    cycle(4'd7, 1'b1, 1'b1);
    cycle(4'd8, 1'b0, 1'b1);
    set_reset(1'b0);
    cycle(4'd13, 1'b1, 1'b1);
    cycle(4'd14, 1'b0, 1'b1);
    set_reset(1'b1);
    cycle(4'd14, 1'b0, 1'b1);
    cycle(4'd1, 1'b1, 1'b0);

    // run random strobe orders with a fixed seed and rare resets
    begin_section("random orders");
    for (int step = 0; step < RANDOM_CYCLES; step++) begin
      if ($random(seed) % 200 == 0) begin
        set_reset(1'b0);
        set_reset(1'b1);
      end
      cycle(4'($random(seed)), 1'($random(seed)), 1'($random(seed)));
    end
    cycle(4'd0, 1'b0, 1'b0);
    cycle(4'd0, 1'b0, 1'b0);

    // count every entry that was never latched
    begin_section("coverage");
    foreach (covered[index])
      if (!covered[index]) fail($sformatf("entry %0d (tx_mode %0d, state %0d) never latched", index,
                                          index / 16, index % 16));

    $display("summary checks=%0d failures=%0d unknown_outputs=%0d", checks, failures, unknown_outputs);
    $finish;
  end

  // stop a bench that never reaches its end
  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    $fatal(1, "the bench did not end within %0d cycles", WATCHDOG_CYCLES);
  end

endmodule
