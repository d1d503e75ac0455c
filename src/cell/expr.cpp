#include "cell/expr.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace zeflop::cell {

// PARSER
class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  std::shared_ptr<Expr::Node> parse() {
    auto node = disjunction();
    skip();
    if (pos_ != text_.size()) fail("unexpected '" + std::string(1, text_[pos_]) + "'");
    return node;
  }

 private:
  using NodePtr = std::shared_ptr<Expr::Node>;

  [[noreturn]] void fail(const std::string& what) {
    throw std::runtime_error("expression \"" + text_ + "\" at " + std::to_string(pos_) + ": " + what);
  }
  void skip() {
    while (pos_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[pos_]))) ++pos_;
  }
  bool take(char c) {
    skip();
    if (pos_ < text_.size() && text_[pos_] == c) {
      ++pos_;
      return true;
    }
    return false;
  }
  static NodePtr make(Expr::Op op, std::vector<NodePtr> operands) {
    auto node = std::make_shared<Expr::Node>();
    node->op = op;
    node->operands = std::move(operands);
    return node;
  }

  NodePtr disjunction() {
    auto left = exclusive();
    while (take('|') || take('+')) left = make(Expr::Op::disjunction, {left, exclusive()});
    return left;
  }
  NodePtr exclusive() {
    auto left = conjunction();
    while (take('^')) left = make(Expr::Op::exclusive, {left, conjunction()});
    return left;
  }
  bool starts_factor() {
    skip();
    if (pos_ >= text_.size()) return false;
    char c = text_[pos_];
    return c == '!' || c == '(' || c == '0' || c == '1' || c == '_' ||
           std::isalpha(static_cast<unsigned char>(c));
  }
  NodePtr conjunction() {
    auto left = factor();
    while (true) {
      if (take('&') || take('*')) {
        left = make(Expr::Op::conjunction, {left, factor()});
      } else if (starts_factor()) {
        left = make(Expr::Op::conjunction, {left, factor()});
      } else {
        return left;
      }
    }
  }
  NodePtr factor() {
    NodePtr node;
    if (take('!')) {
      node = make(Expr::Op::negate, {factor()});
    } else if (take('(')) {
      node = disjunction();
      if (!take(')')) fail("missing ')'");
    } else {
      skip();
      if (pos_ >= text_.size()) fail("unexpected end");
      char c = text_[pos_];
      node = std::make_shared<Expr::Node>();
      if (c == '0' || c == '1') {
        node->op = Expr::Op::constant;
        node->value = c == '1';
        ++pos_;
      } else if (c == '_' || std::isalpha(static_cast<unsigned char>(c))) {
        std::size_t start = pos_;
        while (pos_ < text_.size() &&
               (text_[pos_] == '_' || std::isalnum(static_cast<unsigned char>(text_[pos_]))))
          ++pos_;
        node->op = Expr::Op::variable;
        node->name = text_.substr(start, pos_ - start);
      } else {
        fail("unexpected '" + std::string(1, c) + "'");
      }
    }
    while (take('\'')) node = make(Expr::Op::negate, {node});
    return node;
  }

  const std::string& text_;
  std::size_t pos_ = 0;
};

Expr Expr::parse(const std::string& text) {
  Expr expr;
  expr.text_ = text;
  expr.root_ = Parser(text).parse();
  return expr;
}

bool Expr::evaluate(const Node& node, const std::map<std::string, bool>& values) {
  switch (node.op) {
    case Op::constant:
      return node.value;
    case Op::variable: {
      auto it = values.find(node.name);
      if (it == values.end()) throw std::runtime_error("expression variable " + node.name + " has no value");
      return it->second;
    }
    case Op::negate:
      return !evaluate(*node.operands[0], values);
    case Op::conjunction:
      return evaluate(*node.operands[0], values) && evaluate(*node.operands[1], values);
    case Op::disjunction:
      return evaluate(*node.operands[0], values) || evaluate(*node.operands[1], values);
    case Op::exclusive:
      return evaluate(*node.operands[0], values) != evaluate(*node.operands[1], values);
  }
  return false;
}

bool Expr::evaluate(const std::map<std::string, bool>& values) const { return evaluate(*root_, values); }

void Expr::collect(const Node& node, std::set<std::string>& names) {
  if (node.op == Op::variable) names.insert(node.name);
  for (const auto& operand : node.operands) collect(*operand, names);
}

std::set<std::string> Expr::variables() const {
  std::set<std::string> names;
  collect(*root_, names);
  return names;
}

std::vector<std::map<std::string, bool>> assignments(const std::vector<std::string>& variables) {
  std::vector<std::map<std::string, bool>> rows;
  const std::size_t n = variables.size();
  for (std::size_t code = 0; code < (std::size_t{1} << n); ++code) {
    std::map<std::string, bool> row;
    for (std::size_t i = 0; i < n; ++i) row[variables[i]] = (code >> (n - 1 - i)) & 1U;
    rows.push_back(row);
  }
  return rows;
}

// MINIMISATION
// Quine-McCluskey on at most a handful of variables; a cube holds per variable 0, 1 or 2 (free)
std::string sum_of_products(const std::vector<std::string>& variables,
                            const std::vector<std::map<std::string, bool>>& true_rows) {
  using Cube = std::vector<int>;
  const std::size_t n = variables.size();
  if (true_rows.empty()) return "0";

  std::set<Cube> minterms;
  for (const auto& row : true_rows) {
    Cube cube(n);
    for (std::size_t i = 0; i < n; ++i) cube[i] = row.at(variables[i]) ? 1 : 0;
    minterms.insert(cube);
  }
  if (minterms.size() == (std::size_t{1} << n)) return "1";

  std::set<Cube> primes;
  std::set<Cube> current = minterms;
  while (!current.empty()) {
    std::set<Cube> next;
    std::set<Cube> merged;
    for (auto a = current.begin(); a != current.end(); ++a) {
      for (auto b = std::next(a); b != current.end(); ++b) {
        int differ = -1;
        int count = 0;
        for (std::size_t i = 0; i < n; ++i) {
          if ((*a)[i] != (*b)[i]) {
            ++count;
            differ = static_cast<int>(i);
          }
        }
        if (count == 1 && (*a)[differ] != 2 && (*b)[differ] != 2) {
          Cube joined = *a;
          joined[differ] = 2;
          next.insert(joined);
          merged.insert(*a);
          merged.insert(*b);
        }
      }
    }
    for (const auto& cube : current)
      if (!merged.count(cube)) primes.insert(cube);
    current = next;
  }

  auto covers = [n](const Cube& prime, const Cube& minterm) {
    for (std::size_t i = 0; i < n; ++i)
      if (prime[i] != 2 && prime[i] != minterm[i]) return false;
    return true;
  };

  // Greedy cover after the essential primes; exact for the few variables of a cell
  std::vector<Cube> chosen;
  std::set<Cube> uncovered = minterms;
  for (const auto& minterm : minterms) {
    const Cube* only = nullptr;
    int count = 0;
    for (const auto& prime : primes)
      if (covers(prime, minterm)) {
        only = &prime;
        ++count;
      }
    if (count == 1 && std::find(chosen.begin(), chosen.end(), *only) == chosen.end()) chosen.push_back(*only);
  }
  for (const auto& prime : chosen)
    for (auto it = uncovered.begin(); it != uncovered.end();) it = covers(prime, *it) ? uncovered.erase(it) : std::next(it);
  while (!uncovered.empty()) {
    const Cube* best = nullptr;
    std::size_t best_count = 0;
    for (const auto& prime : primes) {
      std::size_t count = 0;
      for (const auto& minterm : uncovered) count += covers(prime, minterm);
      if (count > best_count) {
        best = &prime;
        best_count = count;
      }
    }
    chosen.push_back(*best);
    for (auto it = uncovered.begin(); it != uncovered.end();) it = covers(*best, *it) ? uncovered.erase(it) : std::next(it);
  }

  // Fewest literals first, then positive literals first
  auto literals = [](const Cube& cube) { return std::count_if(cube.begin(), cube.end(), [](int v) { return v != 2; }); };
  std::sort(chosen.begin(), chosen.end(), [&](const Cube& a, const Cube& b) {
    if (literals(a) != literals(b)) return literals(a) < literals(b);
    return a > b;
  });

  std::string text;
  for (const auto& cube : chosen) {
    std::string term;
    int count = 0;
    for (std::size_t i = 0; i < n; ++i) {
      if (cube[i] == 2) continue;
      if (!term.empty()) term += "&";
      term += (cube[i] ? "" : "!") + variables[i];
      ++count;
    }
    if (!text.empty()) text += "|";
    text += (chosen.size() > 1 && count > 1) ? "(" + term + ")" : term;
  }
  return text;
}

}  // namespace zeflop::cell
