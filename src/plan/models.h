#pragma once
#include <string>
#include <vector>

namespace obra::plan {

struct Plan;

// A netlist as the family checks see it: the cell it belongs to and its text
// or its file.
struct CellNetlist {
  std::string cell;
  std::string netlist;
};

struct ModelRequest {
  std::string library;    // the kit's model library, sky130.lib.spice
  std::string section;    // tt
  std::string kit_root;   // $PDK_ROOT: the header names kit files relative to it
  std::vector<CellNetlist> netlists;  // texts of every netlist a deck will include
  // The kit's whole cell library: the families it instantiates are kept too
  // where the section defines them, so the file, and every key, is the same
  // whichever of its cells are planned.
  std::vector<CellNetlist> library_netlists;
};

struct ReducedModels {
  std::string text;
  std::vector<std::string> files;      // every kit file read, sorted
  std::vector<std::string> families;   // every subcircuit kept, sorted
};

// The corner's models as one flat file that ngspice loads in a fraction of
// the whole library's time. The section's .include and .lib statements are
// followed from the library, and kept in their order and as their physical
// lines are every statement outside a subcircuit but comments, blank lines
// and the .model cards that nothing kept names, and every .subckt block whose
// name the netlists instantiate, directly or through the X lines of kept
// blocks, and the families of the library netlists that the section defines.
// A family that a netlist instantiates and neither the netlists nor the
// section define throws, naming the cell and the family.
ReducedModels reduce_models(const ModelRequest& request);

// models_tt_025C_1v80.spice
std::string model_file_name(const std::string& corner_name);

// The subcircuit families a netlist text instantiates (its X lines), less
// those it defines itself; lower-case, sorted.
std::vector<std::string> netlist_families(const std::string& text, const std::string& where);

// Each netlist file's families must be .subckt blocks of the model file.
// The first that is not throws, naming the cell, the family and the file. So
// does a file that cannot be read or a netlist that holds no .subckt.
void check_families(const std::string& model_file, const std::vector<CellNetlist>& netlist_files);
// The same over every netlist a deck of the plan includes: each cell's
// netlist and sweep netlist, each DC table's and capacitance group's.
void check_families(const Plan& plan);

}  // namespace obra::plan
