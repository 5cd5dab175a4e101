// ----------------------------------------------------------------------------
// parameters.h   parameter file of the real-number model
// ----------------------------------------------------------------------------

#pragma once

extern "C" int    model_parameters_load(const char* path);
extern "C" double model_parameter(const char* name);

// Refuses a file entry that the model never read.
void model_parameters_check();
