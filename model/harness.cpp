// ----------------------------------------------------------------------------
// harness.cpp   conversions of the real-number model for the tester
// ----------------------------------------------------------------------------
//
//   adc_model +parameters=FILE [+test_mode=1] [+remap=HEX] [+noise=1]
//             [+noise_seed=N] convert          input voltages on stdin
//   adc_model ... ramp START STOP COUNT        code histogram of a ramp

#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <iostream>
#include <memory>
#include <string>
#include <vector>

#include "Vadc_model.h"
#include "parameters.h"
#include "verilated.h"

namespace {

constexpr int BITS        = 10;
constexpr int CODES       = 1024;
constexpr int FRAME_LIMIT = 40;   // clock cycles to wait for valid

struct Conversion {
  int    code;
  double residue;
  double trials[BITS];
  int    decisions[BITS];
};

[[noreturn]] void fail(const std::string& message) {
  std::fprintf(stderr, "adc_model: %s\n", message.c_str());
  std::exit(2);
}

std::string plus(VerilatedContext& context, const char* name) {
  const std::string key = std::string(name) + "=";
  const char* match = context.commandArgsPlusMatch(key.c_str());
  if (!match || !*match) return "";
  return std::string(match).substr(key.size() + 1);
}

// ----------------------------------------------------------------------------
// Clock
// ----------------------------------------------------------------------------

class Converter {
 public:
  explicit Converter(VerilatedContext& context) : model_(new Vadc_model{&context}) {
    model_->clk        = 0;
    model_->rst_n      = 1;
    model_->vin        = 0.0;
    model_->test_mode  = plus(context, "test_mode") == "1";
    model_->noise_on   = plus(context, "noise") == "1";
    const std::string seed  = plus(context, "noise_seed");
    const std::string remap = plus(context, "remap");
    model_->noise_seed = seed.empty() ? 0 : std::strtoull(seed.c_str(), nullptr, 10);
    model_->remap      = remap.empty() ? 0 : std::strtoull(remap.c_str(), nullptr, 16);
    model_->eval();
    model_parameters_check();

    // rst_n falls after time zero, as in the transistor benches, and is
    // held for two cycles, released with the clock low.
    model_->rst_n = 0;
    model_->eval();
    for (int cycle = 0; cycle < 2; ++cycle) half(1), half(0);
    model_->rst_n = 1;
    model_->eval();
  }

  ~Converter() { model_->final(); }

  uint64_t remap() const { return model_->remap; }
  bool remap_error() const { return model_->remap_error; }

  // One conversion of vin, which must be applied while tracking.
  Conversion convert(double vin) {
    model_->vin = vin;
    Conversion result{};
    int decisions = 0;
    for (int cycle = 0; cycle < FRAME_LIMIT; ++cycle) {
      const bool compared = model_->comp_clk;
      half(1);
      if (model_->comp_clk && !compared) {
        if (decisions == BITS) fail("more than ten decisions in one frame");
        result.trials[decisions]    = model_->trial;
        result.decisions[decisions] = model_->comp;
        ++decisions;
      }
      if (model_->valid) {
        if (decisions != BITS)
          fail(std::to_string(decisions) + " decisions before valid, expected ten");
        result.code    = model_->code;
        result.residue = model_->residue;
        half(0);
        return result;
      }
      half(0);
    }
    fail("no valid within " + std::to_string(FRAME_LIMIT) + " clock cycles");
  }

 private:
  void half(int level) {
    model_->clk = level;
    model_->eval();
  }

  std::unique_ptr<Vadc_model> model_;
};

}  // namespace

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

int main(int argc, char** argv) {
  VerilatedContext context;
  context.commandArgs(argc, argv);

  std::vector<std::string> words;
  for (int index = 1; index < argc; ++index)
    if (argv[index][0] != '+') words.push_back(argv[index]);
  if (words.empty()) fail("usage: adc_model +parameters=FILE [+...] convert | ramp START STOP COUNT");

  Converter converter(context);
  std::printf("pins %015llx remap_error %d\n",
              static_cast<unsigned long long>(converter.remap()), converter.remap_error());

  if (words[0] == "convert" && words.size() == 1) {
    double vin;
    while (std::cin >> vin) {
      const Conversion result = converter.convert(vin);
      std::printf("conversion %.12g %d %.12g", vin, result.code, result.residue);
      for (int bit = 0; bit < BITS; ++bit) std::printf(" %.12g", result.trials[bit]);
      for (int bit = 0; bit < BITS; ++bit) std::printf(" %d", result.decisions[bit]);
      std::printf("\n");
    }
    if (!std::cin.eof()) fail("an input on stdin is not a number");

  } else if (words[0] == "ramp" && words.size() == 4) {
    const double start = std::stod(words[1]);
    const double stop  = std::stod(words[2]);
    const long   count = std::stol(words[3]);
    if (count < 2) fail("a ramp needs two or more conversions");
    std::vector<long> histogram(CODES, 0);
    for (long index = 0; index < count; ++index)
      ++histogram[converter.convert(start + (stop - start) * index / (count - 1)).code];
    std::printf("histogram");
    for (long hits : histogram) std::printf(" %ld", hits);
    std::printf("\n");

  } else {
    fail("unknown command " + words[0]);
  }
  return 0;
}
