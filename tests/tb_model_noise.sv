`timescale 1ns/1ps

module tb_model_noise;
  import whiga_model_pkg::*;

  bit [63:0] state;
  real       g, sum, squares;

  task automatic draw(output real value);
    real u;
    state = next_state(state);
    u = unit_interval(state);
    state = next_state(state);
    value = box_muller(u, unit_interval(state));
  endtask

  initial begin
    for (int stream = 1; stream <= 2; stream++) begin
      state = first_state(64'd1, stream);
      for (int i = 0; i < 4; i++) begin
        draw(g);
        $display("stream %0d draw %0d = %.17e", stream, i, g);
      end
    end

    state = first_state(64'd7, 1);
    sum = 0.0;
    squares = 0.0;
    for (int i = 0; i < 100000; i++) begin
      draw(g);
      sum += g;
      squares += g * g;
    end
    $display("mean = %.6f", sum / 100000);
    $display("rms = %.6f", $sqrt(squares / 100000));
    $finish;
  end

endmodule
