// Included into a bench module, which fills table_counts and lag_fraction and then calls
// fill_ranges. table_counts[k] is the exact count of a window at code k. A window counts the
// whole number of LO cycles just below or just above that, and the model's lag after a
// one-code change moves it by up to lag_fraction of the step, which the count ranges of each
// pair of neighbouring codes take in.

real table_counts [0:1023];
real lag_fraction = 0.0;

// rounding of the model's half periods to the simulator's time step
localparam real COUNT_MARGIN = 0.01;

// count ranges of each pair of neighbouring codes, from fill_ranges
int lower_low [0:1022];
int lower_high [0:1022];
int upper_low [0:1022];
int upper_high [0:1022];

task automatic fill_ranges;
  real slack;
  for (int c = 0; c < 1023; c++) begin
    slack = COUNT_MARGIN + lag_fraction * $abs(table_counts[c + 1] - table_counts[c]);
    lower_low[c] = $rtoi($floor(table_counts[c] - slack));
    lower_high[c] = $rtoi($ceil(table_counts[c] + slack));
    upper_low[c] = $rtoi($floor(table_counts[c + 1] - slack));
    upper_high[c] = $rtoi($ceil(table_counts[c + 1] + slack));
  end
endtask

function automatic int nearest_distance(input int target, input int low, input int high);
  if (target < low) return low - target;
  if (target > high) return target - high;
  return 0;
endfunction

function automatic int farthest_distance(input int target, input int low, input int high);
  int below, above;
  below = (low > target) ? low - target : target - low;
  above = (high > target) ? high - target : target - high;
  return (below > above) ? below : above;
endfunction

// codes that lo_cal may end at for an in-range target
// Its last phase counts c and c + 1, where c can count at or below target and c + 1 at or
// above, and keeps c + 1 only when it is strictly nearer. Every such pair of the table gives
// c + 1 when some pair of counts makes it strictly nearer, and c when some makes it as near.
function automatic logic [1023:0] accepted_codes(input int target);
  logic [1023:0] codes;
  codes = '0;
  for (int c = 0; c < 1023; c++)
    if (lower_low[c] <= target && target <= upper_high[c]) begin
      if (nearest_distance(target, upper_low[c], upper_high[c]) < farthest_distance(target, lower_low[c], lower_high[c]))
        codes[c + 1] = 1'b1;
      if (farthest_distance(target, upper_low[c], upper_high[c]) >= nearest_distance(target, lower_low[c], lower_high[c]))
        codes[c] = 1'b1;
    end
  return codes;
endfunction

function automatic string code_list(input logic [1023:0] codes);
  string text;
  text = "";
  for (int k = 0; k < 1024; k++)
    if (codes[k]) begin
      if (text == "") text = $sformatf("%0d", k);
      else text = $sformatf("%0s %0d", text, k);
    end
  if (text == "") text = "none";
  return text;
endfunction

// table problems that void the bench: a count that is not a positive number, a live LO that
// gives less than one edge a reference cycle, or two codes that differ twice in count, which
// lo_cal would take for a stopped LO
function automatic string table_problem(input int window_cycles);
  real lowest, highest;
  lowest = table_counts[0];
  highest = table_counts[0];
  for (int k = 0; k < 1024; k++) begin
    if (!(table_counts[k] > 0.0 && table_counts[k] < 1.0e9))
      return $sformatf("code %0d counts %0g", k, table_counts[k]);
    if (table_counts[k] < lowest) lowest = table_counts[k];
    if (table_counts[k] > highest) highest = table_counts[k];
  end
  if (!(lowest > window_cycles))
    return $sformatf("the lowest count %0.2f gives less than one LO edge a reference cycle", lowest);
  if (!(2.0 * $floor(lowest) >= $ceil(highest)))
    return $sformatf("the highest count %0.2f is twice the lowest %0.2f or more", highest, lowest);
  return "";
endfunction

// an integer target at about fraction of the step between neighbouring codes near a code
// wanted: 0 any, 1 only c right, 2 only c + 1 right; target 0 when there is none
task automatic fraction_target(input int near_code, input real fraction, input int wanted, input int reach,
                               output int target, output real position);
  real distance, best_distance, step;
  logic [1023:0] codes;
  target = 0;
  position = 0.0;
  best_distance = 2.0;
  for (int c = near_code - reach; c <= near_code + reach; c++) begin
    if (c < 0 || c > 1022) continue;
    step = table_counts[c + 1] - table_counts[c];
    if (!(step > 1.0)) continue;
    for (int counts = $rtoi($ceil(table_counts[c])); counts < table_counts[c + 1]; counts++) begin
      codes = accepted_codes(counts);
      if (wanted == 1 && codes != (1024'd1 << c)) continue;
      if (wanted == 2 && codes != (1024'd1 << (c + 1))) continue;
      distance = $abs((counts - table_counts[c]) / step - fraction);
      if (distance < best_distance) begin
        target = counts;
        best_distance = distance;
        position = (counts - table_counts[c]) / step;
      end
    end
  end
endtask
