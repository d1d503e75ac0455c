#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

namespace zeflop::cell {

// Liberty boolean expressions: ! ' & * | + ^ parentheses, 0 and 1, and juxtaposition as AND
class Expr {
 public:
  enum class Op { constant, variable, negate, conjunction, disjunction, exclusive };

  static Expr parse(const std::string& text);   // throws std::runtime_error on a syntax fault

  bool evaluate(const std::map<std::string, bool>& values) const;   // throws on an unbound variable
  std::set<std::string> variables() const;
  const std::string& text() const { return text_; }

 private:
  struct Node {
    Op op = Op::constant;
    bool value = false;
    std::string name;
    std::vector<std::shared_ptr<Node>> operands;
  };
  static bool evaluate(const Node& node, const std::map<std::string, bool>& values);
  static void collect(const Node& node, std::set<std::string>& names);

  std::shared_ptr<Node> root_;
  std::string text_;
  friend class Parser;
};

// Minimal sum of products of a function given by its true rows, in Liberty syntax,
// e.g. "(D&Q)|(!D&!Q)"; variables in the given order
std::string sum_of_products(const std::vector<std::string>& variables,
                            const std::vector<std::map<std::string, bool>>& true_rows);

// All assignments of the given variables, first variable most significant
std::vector<std::map<std::string, bool>> assignments(const std::vector<std::string>& variables);

}  // namespace zeflop::cell
