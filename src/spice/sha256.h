#pragma once

#include <array>
#include <cstddef>
#include <cstdint>
#include <string>

namespace zeflop::spice {

// Incremental SHA-256 (FIPS 180-4)
class Sha256 {
 public:
  Sha256();
  void update(const void* data, std::size_t size);
  void update(const std::string& text) { update(text.data(), text.size()); }
  std::string hex();   // ends the hash

 private:
  void block(const std::uint8_t* data);

  std::array<std::uint32_t, 8> state_;
  std::array<std::uint8_t, 64> buffer_;
  std::size_t buffered_ = 0;
  std::uint64_t length_ = 0;   // bytes hashed so far
};

}  // namespace zeflop::spice
