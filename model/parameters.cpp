// ----------------------------------------------------------------------------
// parameters.cpp   parameter file of the real-number model
// ----------------------------------------------------------------------------

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>

#include "parameters.h"

namespace {

std::map<std::string, double> values;
std::set<std::string>         used;

[[noreturn]] void refuse(const std::string& message) {
  std::fprintf(stderr, "adc_model: %s\n", message.c_str());
  std::exit(2);
}

}  // namespace

// ----------------------------------------------------------------------------
// File: one "name = value" a line, SI units, '#' starts a comment
// ----------------------------------------------------------------------------

extern "C" int model_parameters_load(const char* path) {
  std::ifstream file(path);
  if (!file) refuse(std::string("cannot read ") + path);

  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    ++number;
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream fields(line);
    std::string name, equals, value, rest;
    if (!(fields >> name)) continue;
    if (!(fields >> equals >> value) || equals != "=" || (fields >> rest))
      refuse(std::string(path) + ":" + std::to_string(number) + ": not 'name = value'");

    char* end = nullptr;
    const double number_value = std::strtod(value.c_str(), &end);
    if (*end != '\0' || !std::isfinite(number_value))
      refuse(std::string(path) + ":" + std::to_string(number) + ": " + value +
             " is not a finite number");
    if (!values.emplace(name, number_value).second)
      refuse(std::string(path) + ":" + std::to_string(number) + ": " + name + " given twice");
  }
  return 0;
}

extern "C" double model_parameter(const char* name) {
  const auto found = values.find(name);
  if (found == values.end()) refuse(std::string("parameter ") + name + " is missing");
  used.insert(name);
  return found->second;
}

void model_parameters_check() {
  for (const auto& [name, value] : values)
    if (!used.count(name)) refuse("parameter " + name + " is unknown");
}
